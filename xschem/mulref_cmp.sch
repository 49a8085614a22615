v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================================
mulref_cmp.sch  -  ramp comparator against the rppd tap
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
T {7 to 16 uA over corners;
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=Minr l=0.5u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {lab_pin.sym} 1120 -30 0 1 {name=l41 sig_type=std_logic lab=common}
C {lab_pin.sym} 1120 30 0 1 {name=l42 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1080 0 0 0 {name=l43 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1120 0 0 1 {name=l44 sig_type=std_logic lab=common}
T {moderate inversion for gm with 0.14 V of
tail headroom at slow; narrow for a light out} 1040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=Mint l=0.5u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=1.14p ps=13.36u pd=6.76u}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=Mgp l=0.35u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 1720 -30 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 30 0 1 {name=l62 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1680 0 0 0 {name=l63 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1720 0 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {1/16 of the tail, so the trip follows
the mirror voltage at any tail current} 1640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 250 0 0 {name=Mgn l=1u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.085p ad=0.085p ps=1.18u pd=1.18u}
C {lab_pin.sym} 1720 220 0 1 {name=l65 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1720 280 0 1 {name=l66 sig_type=std_logic lab=foot}
C {lab_pin.sym} 1680 250 0 0 {name=l67 sig_type=std_logic lab=out}
C {lab_pin.sym} 1720 250 0 1 {name=l68 sig_type=std_logic lab=vss}
T {1/8 of Mld at the same L;
small gate on out} 1640 300 0 0 0.2 0.2 {}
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
Divider, 12 x 20 kOhm
----------------------------------------} 2440 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2500 0 0 0 {name=R1 w=1e-6 l=77.11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 -30 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2500 30 0 0 {name=l86 sig_type=std_logic lab=n1}
T {20 kOhm unit, W 1u for matching;
7 above the tap and 5 below} 2440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 120 0 0 {name=R2 w=1e-6 l=77.11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 90 0 0 {name=l87 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2500 150 0 0 {name=l88 sig_type=std_logic lab=n2}
C {sg13g2_pr/rppd.sym} 2500 240 0 0 {name=R3 w=1e-6 l=77.11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 210 0 0 {name=l89 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2500 270 0 0 {name=l90 sig_type=std_logic lab=n3}
C {sg13g2_pr/rppd.sym} 2500 360 0 0 {name=R4 w=1e-6 l=77.11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 330 0 0 {name=l91 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2500 390 0 0 {name=l92 sig_type=std_logic lab=n4}
C {sg13g2_pr/rppd.sym} 2500 480 0 0 {name=R5 w=1e-6 l=77.11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 450 0 0 {name=l93 sig_type=std_logic lab=n4}
C {lab_pin.sym} 2500 510 0 0 {name=l94 sig_type=std_logic lab=n5}
C {sg13g2_pr/rppd.sym} 2500 600 0 0 {name=R6 w=1e-6 l=77.11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 570 0 0 {name=l95 sig_type=std_logic lab=n5}
C {lab_pin.sym} 2500 630 0 0 {name=l96 sig_type=std_logic lab=n6}
C {sg13g2_pr/rppd.sym} 2700 0 0 0 {name=R7 w=1e-6 l=77.11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 -30 0 0 {name=l97 sig_type=std_logic lab=n6}
C {lab_pin.sym} 2700 30 0 0 {name=l98 sig_type=std_logic lab=tap}
C {sg13g2_pr/rppd.sym} 2700 120 0 0 {name=R8 w=1e-6 l=77.11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 90 0 0 {name=l99 sig_type=std_logic lab=tap}
C {lab_pin.sym} 2700 150 0 0 {name=l100 sig_type=std_logic lab=n8}
C {sg13g2_pr/rppd.sym} 2700 240 0 0 {name=R9 w=1e-6 l=77.11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 210 0 0 {name=l101 sig_type=std_logic lab=n8}
C {lab_pin.sym} 2700 270 0 0 {name=l102 sig_type=std_logic lab=n9}
C {sg13g2_pr/rppd.sym} 2700 360 0 0 {name=R10 w=1e-6 l=77.11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 330 0 0 {name=l103 sig_type=std_logic lab=n9}
C {lab_pin.sym} 2700 390 0 0 {name=l104 sig_type=std_logic lab=n10}
C {sg13g2_pr/rppd.sym} 2700 480 0 0 {name=R11 w=1e-6 l=77.11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 450 0 0 {name=l105 sig_type=std_logic lab=n10}
C {lab_pin.sym} 2700 510 0 0 {name=l106 sig_type=std_logic lab=n11}
C {sg13g2_pr/rppd.sym} 2700 600 0 0 {name=R12 w=1e-6 l=77.11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 570 0 0 {name=l107 sig_type=std_logic lab=n11}
C {lab_pin.sym} 2700 630 0 0 {name=l108 sig_type=std_logic lab=bottom}
C {sg13g2_pr/cap_cmim.sym} 3000 0 0 0 {name=Ctap model=cap_cmim w=25.76e-6 l=25.76e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 0 {name=l109 sig_type=std_logic lab=tap}
C {lab_pin.sym} 3000 30 0 0 {name=l110 sig_type=std_logic lab=vss}
T {1 pF holds the tap against the Cgd kick
of Mint; settles to 0.1% in 0.55 us} 2940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 250 0 0 {name=Mdsw1 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 3020 220 0 1 {name=l111 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 3020 280 0 1 {name=l112 sig_type=std_logic lab=stack}
C {lab_pin.sym} 2980 250 0 0 {name=l113 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} 3020 250 0 1 {name=l114 sig_type=std_logic lab=vss}
T {two in series, 73 to 85 Ohm, ratio error
under 0.06%; the stack cuts the leakage} 2940 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 500 0 0 {name=Mdsw2 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 3020 470 0 1 {name=l115 sig_type=std_logic lab=stack}
C {lab_pin.sym} 3020 530 0 1 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2980 500 0 0 {name=l117 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} 3020 500 0 1 {name=l118 sig_type=std_logic lab=vss}
T {matches Mdsw1} 2940 550 0 0 0.2 0.2 {}
