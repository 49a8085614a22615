v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================================
mulref_cmp.sch  -  ramp comparator with its PNP threshold
========================================================================} -40 -420 0 0 0.3 0.3 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=vbp_ref}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=ramp}
C {ipin.sym} -300 -140 0 0 {name=p5 lab=cal_en}
C {opin.sym} -300 -100 0 1 {name=p6 lab=cmp}
T {----------------------------------------
Enable
----------------------------------------} -60 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Menp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {logic size} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=Menn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 220 0 1 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 280 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 250 0 0 {name=l7 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} 20 250 0 1 {name=l8 sig_type=std_logic lab=vss}
T {logic size} -60 300 0 0 0.2 0.2 {}
T {----------------------------------------
Tail bias and tail
----------------------------------------} 240 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=Mbias l=0.35u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 320 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 30 0 1 {name=l10 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 280 0 0 0 {name=l11 sig_type=std_logic lab=vbp_ref}
C {lab_pin.sym} 320 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {the only gate on vbp_ref, 5 fF; L 0.35u
tracks the L 4u mirror, 0.17 uA} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=Mnd l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 320 220 0 1 {name=l13 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 320 280 0 1 {name=l14 sig_type=std_logic lab=nfoot}
C {lab_pin.sym} 280 250 0 0 {name=l15 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 320 250 0 1 {name=l16 sig_type=std_logic lab=vss}
T {long L holds the x4 ratio
against the drain voltage} 240 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=Mnm l=4u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.06p ad=0.76p ps=8.12u pd=5.52u}
C {lab_pin.sym} 320 470 0 1 {name=l17 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 320 530 0 1 {name=l18 sig_type=std_logic lab=nfoot}
C {lab_pin.sym} 280 500 0 0 {name=l19 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 320 500 0 1 {name=l20 sig_type=std_logic lab=vss}
T {x4 in 1u fingers like Mnd} 240 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 750 0 0 {name=Mnf l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 320 720 0 1 {name=l21 sig_type=std_logic lab=nfoot}
C {lab_pin.sym} 320 780 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 750 0 0 {name=l23 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} 320 750 0 1 {name=l24 sig_type=std_logic lab=vss}
T {cuts the bias branch} 240 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 0 0 0 {name=Mtd l=0.35u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 570 -30 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 570 30 0 1 {name=l26 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 530 0 0 0 {name=l27 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 570 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {local diode, 1/12.8 of the tail;
absorbs the tail switching kicks} 490 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 250 0 0 {name=Mvbt l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 570 220 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 570 280 0 1 {name=l30 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 530 250 0 0 {name=l31 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} 570 250 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {turns the tail fully off} 490 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=Mtail l=0.35u w=128u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=29.12p ad=24.32p ps=163.64u pd=131.04u}
C {lab_pin.sym} 820 -30 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 30 0 1 {name=l34 sig_type=std_logic lab=tail}
C {lab_pin.sym} 780 0 0 0 {name=l35 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 820 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {6.4 to 15 uA over corners;
at least 3 uA for the delay row} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 250 0 0 {name=Mtsw l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 820 220 0 1 {name=l37 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 280 0 1 {name=l38 sig_type=std_logic lab=common}
C {lab_pin.sym} 780 250 0 0 {name=l39 sig_type=std_logic lab=enb}
C {lab_pin.sym} 820 250 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {drain switch, 7 to 11 mV drop} 740 300 0 0 0.2 0.2 {}
T {----------------------------------------
Input pair and mirror load
----------------------------------------} 1040 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=Minr l=0.25u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.06p ad=2.04p ps=20.04u pd=13.36u}
C {lab_pin.sym} 1120 -30 0 1 {name=l41 sig_type=std_logic lab=common}
C {lab_pin.sym} 1120 30 0 1 {name=l42 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1080 0 0 0 {name=l43 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1120 0 0 1 {name=l44 sig_type=std_logic lab=common}
T {weak inversion at 0.5 V in, 0.14 V left for
the tail at slow; narrow for a small Cgd} 1040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=Mint l=0.25u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.06p ad=2.04p ps=20.04u pd=13.36u}
C {lab_pin.sym} 1420 -30 0 1 {name=l45 sig_type=std_logic lab=common}
C {lab_pin.sym} 1420 30 0 1 {name=l46 sig_type=std_logic lab=out}
C {lab_pin.sym} 1380 0 0 0 {name=l47 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1420 0 0 1 {name=l48 sig_type=std_logic lab=common}
T {matches Minr; its Cgd kicks the tap} 1340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 250 0 0 {name=Mdio l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1120 220 0 1 {name=l49 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1120 280 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 250 0 0 {name=l51 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1120 250 0 1 {name=l52 sig_type=std_logic lab=vss}
T {L 1u, the same as Mgn} 1040 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 250 0 0 {name=Mld l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1420 220 0 1 {name=l53 sig_type=std_logic lab=out}
C {lab_pin.sym} 1420 280 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 250 0 0 {name=l55 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1420 250 0 1 {name=l56 sig_type=std_logic lab=vss}
T {matches Mdio} 1340 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 500 0 0 {name=Mclamp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1420 470 0 1 {name=l57 sig_type=std_logic lab=out}
C {lab_pin.sym} 1420 530 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 500 0 0 {name=l59 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1420 500 0 1 {name=l60 sig_type=std_logic lab=vss}
T {holds out low while disabled} 1340 550 0 0 0.2 0.2 {}
T {----------------------------------------
Gain stage and output inverter
----------------------------------------} 1640 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=Mgp l=0.35u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=5.44p ps=50.04u pd=33.36u}
C {lab_pin.sym} 1720 -30 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 30 0 1 {name=l62 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1680 0 0 0 {name=l63 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1720 0 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {1/4 of the tail, so the trip follows the
mirror voltage; out moves little before the flip} 1640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 250 0 0 {name=Mgn l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1720 220 0 1 {name=l65 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1720 280 0 1 {name=l66 sig_type=std_logic lab=foot}
C {lab_pin.sym} 1680 250 0 0 {name=l67 sig_type=std_logic lab=out}
C {lab_pin.sym} 1720 250 0 1 {name=l68 sig_type=std_logic lab=vss}
T {half of Mld at the same L} 1640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 500 0 0 {name=Mgf l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1720 470 0 1 {name=l69 sig_type=std_logic lab=foot}
C {lab_pin.sym} 1720 530 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 500 0 0 {name=l71 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} 1720 500 0 1 {name=l72 sig_type=std_logic lab=vss}
T {footer, no path while disabled} 1640 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 250 0 0 {name=Mgu l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1970 220 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1970 280 0 1 {name=l74 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1930 250 0 0 {name=l75 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} 1970 250 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {holds outb high while disabled} 1890 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=Mi2p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2220 -30 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 30 0 1 {name=l78 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 2180 0 0 0 {name=l79 sig_type=std_logic lab=outb}
C {lab_pin.sym} 2220 0 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {drives one flip-flop D pin} 2140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 250 0 0 {name=Mi2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2220 220 0 1 {name=l81 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 2220 280 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 250 0 0 {name=l83 sig_type=std_logic lab=outb}
C {lab_pin.sym} 2220 250 0 1 {name=l84 sig_type=std_logic lab=vss}
T {drives one flip-flop D pin} 2140 300 0 0 0.2 0.2 {}
T {----------------------------------------
PTAT currents from vbp_ref
----------------------------------------} 2440 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 0 0 {name=Mpe l=2u w=42u ng=84 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.31p ad=7.14p ps=72.24u pd=70.56u}
C {lab_pin.sym} 2520 -30 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 30 0 1 {name=l86 sig_type=std_logic lab=pe}
C {lab_pin.sym} 2480 0 0 0 {name=l87 sig_type=std_logic lab=vbp_ref}
C {lab_pin.sym} 2520 0 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {1.38 uA at tt; L 2u, not the DAC 4u, for a
quarter of the gate charge kicked onto vbp_ref} 2440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 250 0 0 {name=Mse l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2520 220 0 1 {name=l89 sig_type=std_logic lab=pe}
C {lab_pin.sym} 2520 280 0 1 {name=l90 sig_type=std_logic lab=emitter}
C {lab_pin.sym} 2480 250 0 0 {name=l91 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2520 250 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {drain switch, 5 mV at tt;
cuts the current after calibration} 2440 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 0 0 0 {name=Mpt l=2u w=28.28u ng=56 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.98p ad=4.81p ps=49.01u pd=47.33u}
C {lab_pin.sym} 2770 -30 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2770 30 0 1 {name=l94 sig_type=std_logic lab=pt}
C {lab_pin.sym} 2730 0 0 0 {name=l95 sig_type=std_logic lab=vbp_ref}
C {lab_pin.sym} 2770 0 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {0.93 uA into the tap at tt;
sets the PTAT share, 0.16 V; 1% above
0.92 uA to centre the crossings' spread} 2690 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 250 0 0 {name=Mst l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2770 220 0 1 {name=l97 sig_type=std_logic lab=pt}
C {lab_pin.sym} 2770 280 0 1 {name=l98 sig_type=std_logic lab=tap}
C {lab_pin.sym} 2730 250 0 0 {name=l99 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2770 250 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {as Mse; 32 mV at tt with its source
near the 0.5 V tap, Mpt keeps 0.5 V} 2690 300 0 0 0.2 0.2 {}
T {----------------------------------------
PNP and divider
----------------------------------------} 3000 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/pnpMPA.sym} 3040 0 0 0 {name=Q1 model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
C {lab_pin.sym} 3060 -30 0 1 {name=l101 sig_type=std_logic lab=emitter}
C {lab_pin.sym} 3020 0 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3060 30 0 1 {name=l103 sig_type=std_logic lab=vss}
T {kit default 2 um2 emitter;
V_BE 0.73 V at 0.73 uA, -1.34 mV/K} 2980 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3300 0 0 0 {name=R1 w=0.5e-6 l=78.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 -30 0 0 {name=l104 sig_type=std_logic lab=emitter}
C {lab_pin.sym} 3300 30 0 0 {name=l105 sig_type=std_logic lab=ra1}
T {9 units above the tap, 8 below;
40 kOhm units, alpha 8/17 flattens the tap} 3240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3300 120 0 0 {name=R2 w=0.5e-6 l=78.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 90 0 0 {name=l106 sig_type=std_logic lab=ra1}
C {lab_pin.sym} 3300 150 0 0 {name=l107 sig_type=std_logic lab=ra2}
C {sg13g2_pr/rppd.sym} 3300 240 0 0 {name=R3 w=0.5e-6 l=78.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 210 0 0 {name=l108 sig_type=std_logic lab=ra2}
C {lab_pin.sym} 3300 270 0 0 {name=l109 sig_type=std_logic lab=ra3}
C {sg13g2_pr/rppd.sym} 3300 360 0 0 {name=R4 w=0.5e-6 l=78.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 330 0 0 {name=l110 sig_type=std_logic lab=ra3}
C {lab_pin.sym} 3300 390 0 0 {name=l111 sig_type=std_logic lab=ra4}
C {sg13g2_pr/rppd.sym} 3300 480 0 0 {name=R5 w=0.5e-6 l=78.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 450 0 0 {name=l112 sig_type=std_logic lab=ra4}
C {lab_pin.sym} 3300 510 0 0 {name=l113 sig_type=std_logic lab=ra5}
C {sg13g2_pr/rppd.sym} 3300 600 0 0 {name=R6 w=0.5e-6 l=78.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 570 0 0 {name=l114 sig_type=std_logic lab=ra5}
C {lab_pin.sym} 3300 630 0 0 {name=l115 sig_type=std_logic lab=ra6}
C {sg13g2_pr/rppd.sym} 3500 0 0 0 {name=R7 w=0.5e-6 l=78.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 -30 0 0 {name=l116 sig_type=std_logic lab=ra6}
C {lab_pin.sym} 3500 30 0 0 {name=l117 sig_type=std_logic lab=ra7}
C {sg13g2_pr/rppd.sym} 3500 120 0 0 {name=R8 w=0.5e-6 l=78.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 90 0 0 {name=l118 sig_type=std_logic lab=ra7}
C {lab_pin.sym} 3500 150 0 0 {name=l119 sig_type=std_logic lab=ra8}
C {sg13g2_pr/rppd.sym} 3500 240 0 0 {name=R9 w=0.5e-6 l=78.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 210 0 0 {name=l120 sig_type=std_logic lab=ra8}
C {lab_pin.sym} 3500 270 0 0 {name=l121 sig_type=std_logic lab=tap}
C {sg13g2_pr/rppd.sym} 3500 360 0 0 {name=R10 w=0.5e-6 l=78.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 330 0 0 {name=l122 sig_type=std_logic lab=tap}
C {lab_pin.sym} 3500 390 0 0 {name=l123 sig_type=std_logic lab=rb1}
T {as R1} 3440 410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3500 480 0 0 {name=R11 w=0.5e-6 l=78.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 450 0 0 {name=l124 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 3500 510 0 0 {name=l125 sig_type=std_logic lab=rb2}
C {sg13g2_pr/rppd.sym} 3500 600 0 0 {name=R12 w=0.5e-6 l=78.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 570 0 0 {name=l126 sig_type=std_logic lab=rb2}
C {lab_pin.sym} 3500 630 0 0 {name=l127 sig_type=std_logic lab=rb3}
C {sg13g2_pr/rppd.sym} 3700 0 0 0 {name=R13 w=0.5e-6 l=78.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3700 -30 0 0 {name=l128 sig_type=std_logic lab=rb3}
C {lab_pin.sym} 3700 30 0 0 {name=l129 sig_type=std_logic lab=rb4}
C {sg13g2_pr/rppd.sym} 3700 120 0 0 {name=R14 w=0.5e-6 l=78.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3700 90 0 0 {name=l130 sig_type=std_logic lab=rb4}
C {lab_pin.sym} 3700 150 0 0 {name=l131 sig_type=std_logic lab=rb5}
C {sg13g2_pr/rppd.sym} 3700 240 0 0 {name=R15 w=0.5e-6 l=78.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3700 210 0 0 {name=l132 sig_type=std_logic lab=rb5}
C {lab_pin.sym} 3700 270 0 0 {name=l133 sig_type=std_logic lab=rb6}
C {sg13g2_pr/rppd.sym} 3700 360 0 0 {name=R16 w=0.5e-6 l=78.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3700 330 0 0 {name=l134 sig_type=std_logic lab=rb6}
C {lab_pin.sym} 3700 390 0 0 {name=l135 sig_type=std_logic lab=rb7}
C {sg13g2_pr/rppd.sym} 3700 480 0 0 {name=R17 w=0.5e-6 l=78.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3700 450 0 0 {name=l136 sig_type=std_logic lab=rb7}
C {lab_pin.sym} 3700 510 0 0 {name=l137 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4000 0 0 0 {name=Ctap model=cap_cmim w=25.76e-6 l=25.76e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4000 -30 0 0 {name=l138 sig_type=std_logic lab=tap}
C {lab_pin.sym} 4000 30 0 0 {name=l139 sig_type=std_logic lab=vss}
T {1 pF takes the kick of Mint;
tau 0.18 us with the divider} 3940 50 0 0 0.2 0.2 {}
