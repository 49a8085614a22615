v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================================
mulref_dac.sch  -  trim DAC steering, NMOS mirror and cascode bias
========================================================================} -700 -1300 0 0 0.4 0.4 {}
T {Steering: trimK high sends bit K to the sum node, low to the dump node} -700 -1100 0 0 0.3 0.3 {}
T {local inverters, minimum size} -440 -640 0 0 0.18 0.18 {}
T {steering pair, short L: 9 to 286 nA leave the
bit drains within about 0.1 V of each other} -440 -340 0 0 0.18 0.18 {}
T {always on, same as a steering switch
so dfix sits at the bit drain voltage} 3860 -340 0 0 0.18 0.18 {}
T {Sum diode and 1:2 mirror into the vbp_t diode, both sides cascoded} -700 0 0 0 0.3 0.3 {}
T {input cascode, keeps the sum diode drain at the
mirror drain voltage so the 1:2 ratio holds} -440 260 0 0 0.18 0.18 {}
T {sum diode units, W 0.5u L 8u for a Vgs of
0.29 V or more above the 0.2 V mirror drains} -440 560 0 0 0.18 0.18 {}
T {output cascode, two copies of the input cascode;
vbp_t swings 0.24 V with vdd, L 4u for gain} 560 260 0 0 0.18 0.18 {}
T {mirror, 4 units for 2 x I_dac} 560 560 0 0 0.18 0.18 {}
T {dump diode, 2 units, holds the dump
node near the sum voltage} 2060 560 0 0 0.18 0.18 {}
T {Cascode gate bias vbc and NMOS cascode bias vcn} -700 800 0 0 0.3 0.3 {}
T {vbc diode at I_dac / 2, W 0.5u L 16u: its Vsg exceeds the
cascode's by 0.33 V of unit headroom at slow} -440 1060 0 0 0.18 0.18 {}
T {one mirror unit, I_dac / 2} -440 1360 0 0 0.18 0.18 {}
T {0.4 pF on vbc, bottom plate on vdd: with the 0.1 pF
filter of each output it holds the line against the
replica's switching at cal_en and settles it in WAIT} 460 1210 0 0 0.18 0.18 {}
T {copy of the vbc diode, about 0.27 uA} 1160 1060 0 0 0.18 0.18 {}
T {vcn diode, W 0.3u L 12u: puts the mirror
drains near 0.2 V at every corner} 1160 1360 0 0 0.18 0.18 {}
C {iopin.sym} -900 -1100 0 0 {name=p0 lab=vdd}
C {iopin.sym} -900 -1070 0 0 {name=p1 lab=vss}
C {ipin.sym} -900 -1040 0 0 {name=p2 lab=trim0}
C {ipin.sym} -900 -1010 0 0 {name=p3 lab=trim1}
C {ipin.sym} -900 -980 0 0 {name=p4 lab=trim2}
C {ipin.sym} -900 -950 0 0 {name=p5 lab=trim3}
C {ipin.sym} -900 -920 0 0 {name=p6 lab=trim4}
C {ipin.sym} -900 -890 0 0 {name=p7 lab=trim5}
C {iopin.sym} -900 -860 0 0 {name=p8 lab=dfix}
C {iopin.sym} -900 -830 0 0 {name=p9 lab=d0}
C {iopin.sym} -900 -800 0 0 {name=p10 lab=d1}
C {iopin.sym} -900 -770 0 0 {name=p11 lab=d2}
C {iopin.sym} -900 -740 0 0 {name=p12 lab=d3}
C {iopin.sym} -900 -710 0 0 {name=p13 lab=d4}
C {iopin.sym} -900 -680 0 0 {name=p14 lab=d5}
C {iopin.sym} -900 -650 0 0 {name=p15 lab=vbp_t}
C {opin.sym} -900 -620 0 0 {name=p16 lab=vbc}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -1000 0 0 {name=Minv_p0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} -380 -1030 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 -970 2 0 {name=l2 sig_type=std_logic lab=trim_b0}
C {lab_pin.sym} -420 -1000 0 0 {name=l3 sig_type=std_logic lab=trim0}
C {lab_pin.sym} -380 -1000 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -700 0 0 {name=Minv_n0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} -380 -730 2 0 {name=l5 sig_type=std_logic lab=trim_b0}
C {lab_pin.sym} -380 -670 2 0 {name=l6 sig_type=std_logic lab=inv_x0}
C {lab_pin.sym} -420 -700 0 0 {name=l7 sig_type=std_logic lab=trim0}
C {lab_pin.sym} -380 -700 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -1000 0 0 {name=Mbuf_p0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} -80 -1030 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -970 2 0 {name=l10 sig_type=std_logic lab=trim_t0}
C {lab_pin.sym} -120 -1000 0 0 {name=l11 sig_type=std_logic lab=trim_b0}
C {lab_pin.sym} -80 -1000 2 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -700 0 0 {name=Mbuf_n0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} -80 -730 2 0 {name=l13 sig_type=std_logic lab=trim_t0}
C {lab_pin.sym} -80 -670 2 0 {name=l14 sig_type=std_logic lab=buf_x0}
C {lab_pin.sym} -120 -700 0 0 {name=l15 sig_type=std_logic lab=trim_b0}
C {lab_pin.sym} -80 -700 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -400 0 0 {name=Msteer_sum0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -380 -430 2 0 {name=l17 sig_type=std_logic lab=d0}
C {lab_pin.sym} -380 -370 2 0 {name=l18 sig_type=std_logic lab=sum}
C {lab_pin.sym} -420 -400 0 0 {name=l19 sig_type=std_logic lab=trim_b0}
C {lab_pin.sym} -380 -400 2 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -400 0 0 {name=Msteer_dump0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -80 -430 2 0 {name=l21 sig_type=std_logic lab=d0}
C {lab_pin.sym} -80 -370 2 0 {name=l22 sig_type=std_logic lab=dump}
C {lab_pin.sym} -120 -400 0 0 {name=l23 sig_type=std_logic lab=trim_t0}
C {lab_pin.sym} -80 -400 2 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1000 0 0 {name=Minv_p1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 320 -1030 2 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -970 2 0 {name=l26 sig_type=std_logic lab=trim_b1}
C {lab_pin.sym} 280 -1000 0 0 {name=l27 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 320 -1000 2 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -700 0 0 {name=Minv_n1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 320 -730 2 0 {name=l29 sig_type=std_logic lab=trim_b1}
C {lab_pin.sym} 320 -670 2 0 {name=l30 sig_type=std_logic lab=inv_x1}
C {lab_pin.sym} 280 -700 0 0 {name=l31 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 320 -700 2 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -1000 0 0 {name=Mbuf_p1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 620 -1030 2 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -970 2 0 {name=l34 sig_type=std_logic lab=trim_t1}
C {lab_pin.sym} 580 -1000 0 0 {name=l35 sig_type=std_logic lab=trim_b1}
C {lab_pin.sym} 620 -1000 2 0 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -700 0 0 {name=Mbuf_n1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 620 -730 2 0 {name=l37 sig_type=std_logic lab=trim_t1}
C {lab_pin.sym} 620 -670 2 0 {name=l38 sig_type=std_logic lab=buf_x1}
C {lab_pin.sym} 580 -700 0 0 {name=l39 sig_type=std_logic lab=trim_b1}
C {lab_pin.sym} 620 -700 2 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=Msteer_sum1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 320 -430 2 0 {name=l41 sig_type=std_logic lab=d1}
C {lab_pin.sym} 320 -370 2 0 {name=l42 sig_type=std_logic lab=sum}
C {lab_pin.sym} 280 -400 0 0 {name=l43 sig_type=std_logic lab=trim_b1}
C {lab_pin.sym} 320 -400 2 0 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=Msteer_dump1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 -430 2 0 {name=l45 sig_type=std_logic lab=d1}
C {lab_pin.sym} 620 -370 2 0 {name=l46 sig_type=std_logic lab=dump}
C {lab_pin.sym} 580 -400 0 0 {name=l47 sig_type=std_logic lab=trim_t1}
C {lab_pin.sym} 620 -400 2 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -1000 0 0 {name=Minv_p2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1020 -1030 2 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -970 2 0 {name=l50 sig_type=std_logic lab=trim_b2}
C {lab_pin.sym} 980 -1000 0 0 {name=l51 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1020 -1000 2 0 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -700 0 0 {name=Minv_n2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1020 -730 2 0 {name=l53 sig_type=std_logic lab=trim_b2}
C {lab_pin.sym} 1020 -670 2 0 {name=l54 sig_type=std_logic lab=inv_x2}
C {lab_pin.sym} 980 -700 0 0 {name=l55 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1020 -700 2 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -1000 0 0 {name=Mbuf_p2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1320 -1030 2 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -970 2 0 {name=l58 sig_type=std_logic lab=trim_t2}
C {lab_pin.sym} 1280 -1000 0 0 {name=l59 sig_type=std_logic lab=trim_b2}
C {lab_pin.sym} 1320 -1000 2 0 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -700 0 0 {name=Mbuf_n2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1320 -730 2 0 {name=l61 sig_type=std_logic lab=trim_t2}
C {lab_pin.sym} 1320 -670 2 0 {name=l62 sig_type=std_logic lab=buf_x2}
C {lab_pin.sym} 1280 -700 0 0 {name=l63 sig_type=std_logic lab=trim_b2}
C {lab_pin.sym} 1320 -700 2 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=Msteer_sum2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1020 -430 2 0 {name=l65 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1020 -370 2 0 {name=l66 sig_type=std_logic lab=sum}
C {lab_pin.sym} 980 -400 0 0 {name=l67 sig_type=std_logic lab=trim_b2}
C {lab_pin.sym} 1020 -400 2 0 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -400 0 0 {name=Msteer_dump2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1320 -430 2 0 {name=l69 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1320 -370 2 0 {name=l70 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1280 -400 0 0 {name=l71 sig_type=std_logic lab=trim_t2}
C {lab_pin.sym} 1320 -400 2 0 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -1000 0 0 {name=Minv_p3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1720 -1030 2 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 -970 2 0 {name=l74 sig_type=std_logic lab=trim_b3}
C {lab_pin.sym} 1680 -1000 0 0 {name=l75 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 1720 -1000 2 0 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -700 0 0 {name=Minv_n3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1720 -730 2 0 {name=l77 sig_type=std_logic lab=trim_b3}
C {lab_pin.sym} 1720 -670 2 0 {name=l78 sig_type=std_logic lab=inv_x3}
C {lab_pin.sym} 1680 -700 0 0 {name=l79 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 1720 -700 2 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -1000 0 0 {name=Mbuf_p3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2020 -1030 2 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -970 2 0 {name=l82 sig_type=std_logic lab=trim_t3}
C {lab_pin.sym} 1980 -1000 0 0 {name=l83 sig_type=std_logic lab=trim_b3}
C {lab_pin.sym} 2020 -1000 2 0 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -700 0 0 {name=Mbuf_n3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2020 -730 2 0 {name=l85 sig_type=std_logic lab=trim_t3}
C {lab_pin.sym} 2020 -670 2 0 {name=l86 sig_type=std_logic lab=buf_x3}
C {lab_pin.sym} 1980 -700 0 0 {name=l87 sig_type=std_logic lab=trim_b3}
C {lab_pin.sym} 2020 -700 2 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -400 0 0 {name=Msteer_sum3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1720 -430 2 0 {name=l89 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1720 -370 2 0 {name=l90 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1680 -400 0 0 {name=l91 sig_type=std_logic lab=trim_b3}
C {lab_pin.sym} 1720 -400 2 0 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -400 0 0 {name=Msteer_dump3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 -430 2 0 {name=l93 sig_type=std_logic lab=d3}
C {lab_pin.sym} 2020 -370 2 0 {name=l94 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1980 -400 0 0 {name=l95 sig_type=std_logic lab=trim_t3}
C {lab_pin.sym} 2020 -400 2 0 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -1000 0 0 {name=Minv_p4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2420 -1030 2 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -970 2 0 {name=l98 sig_type=std_logic lab=trim_b4}
C {lab_pin.sym} 2380 -1000 0 0 {name=l99 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 2420 -1000 2 0 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -700 0 0 {name=Minv_n4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2420 -730 2 0 {name=l101 sig_type=std_logic lab=trim_b4}
C {lab_pin.sym} 2420 -670 2 0 {name=l102 sig_type=std_logic lab=inv_x4}
C {lab_pin.sym} 2380 -700 0 0 {name=l103 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 2420 -700 2 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -1000 0 0 {name=Mbuf_p4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2720 -1030 2 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 -970 2 0 {name=l106 sig_type=std_logic lab=trim_t4}
C {lab_pin.sym} 2680 -1000 0 0 {name=l107 sig_type=std_logic lab=trim_b4}
C {lab_pin.sym} 2720 -1000 2 0 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -700 0 0 {name=Mbuf_n4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2720 -730 2 0 {name=l109 sig_type=std_logic lab=trim_t4}
C {lab_pin.sym} 2720 -670 2 0 {name=l110 sig_type=std_logic lab=buf_x4}
C {lab_pin.sym} 2680 -700 0 0 {name=l111 sig_type=std_logic lab=trim_b4}
C {lab_pin.sym} 2720 -700 2 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -400 0 0 {name=Msteer_sum4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2420 -430 2 0 {name=l113 sig_type=std_logic lab=d4}
C {lab_pin.sym} 2420 -370 2 0 {name=l114 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2380 -400 0 0 {name=l115 sig_type=std_logic lab=trim_b4}
C {lab_pin.sym} 2420 -400 2 0 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -400 0 0 {name=Msteer_dump4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2720 -430 2 0 {name=l117 sig_type=std_logic lab=d4}
C {lab_pin.sym} 2720 -370 2 0 {name=l118 sig_type=std_logic lab=dump}
C {lab_pin.sym} 2680 -400 0 0 {name=l119 sig_type=std_logic lab=trim_t4}
C {lab_pin.sym} 2720 -400 2 0 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -1000 0 0 {name=Minv_p5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 3120 -1030 2 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3120 -970 2 0 {name=l122 sig_type=std_logic lab=trim_b5}
C {lab_pin.sym} 3080 -1000 0 0 {name=l123 sig_type=std_logic lab=trim5}
C {lab_pin.sym} 3120 -1000 2 0 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -700 0 0 {name=Minv_n5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 3120 -730 2 0 {name=l125 sig_type=std_logic lab=trim_b5}
C {lab_pin.sym} 3120 -670 2 0 {name=l126 sig_type=std_logic lab=inv_x5}
C {lab_pin.sym} 3080 -700 0 0 {name=l127 sig_type=std_logic lab=trim5}
C {lab_pin.sym} 3120 -700 2 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -1000 0 0 {name=Mbuf_p5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 3420 -1030 2 0 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3420 -970 2 0 {name=l130 sig_type=std_logic lab=trim_t5}
C {lab_pin.sym} 3380 -1000 0 0 {name=l131 sig_type=std_logic lab=trim_b5}
C {lab_pin.sym} 3420 -1000 2 0 {name=l132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -700 0 0 {name=Mbuf_n5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 3420 -730 2 0 {name=l133 sig_type=std_logic lab=trim_t5}
C {lab_pin.sym} 3420 -670 2 0 {name=l134 sig_type=std_logic lab=buf_x5}
C {lab_pin.sym} 3380 -700 0 0 {name=l135 sig_type=std_logic lab=trim_b5}
C {lab_pin.sym} 3420 -700 2 0 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -400 0 0 {name=Msteer_sum5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3120 -430 2 0 {name=l137 sig_type=std_logic lab=d5}
C {lab_pin.sym} 3120 -370 2 0 {name=l138 sig_type=std_logic lab=sum}
C {lab_pin.sym} 3080 -400 0 0 {name=l139 sig_type=std_logic lab=trim_b5}
C {lab_pin.sym} 3120 -400 2 0 {name=l140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -400 0 0 {name=Msteer_dump5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3420 -430 2 0 {name=l141 sig_type=std_logic lab=d5}
C {lab_pin.sym} 3420 -370 2 0 {name=l142 sig_type=std_logic lab=dump}
C {lab_pin.sym} 3380 -400 0 0 {name=l143 sig_type=std_logic lab=trim_t5}
C {lab_pin.sym} 3420 -400 2 0 {name=l144 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -400 0 0 {name=Mfix l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3920 -430 2 0 {name=l145 sig_type=std_logic lab=dfix}
C {lab_pin.sym} 3920 -370 2 0 {name=l146 sig_type=std_logic lab=sum}
C {lab_pin.sym} 3880 -400 0 0 {name=l147 sig_type=std_logic lab=pd}
C {lab_pin.sym} 3920 -400 2 0 {name=l148 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 200 0 0 {name=Mcas_in l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} -380 170 2 0 {name=l149 sig_type=std_logic lab=sum}
C {lab_pin.sym} -380 230 2 0 {name=l150 sig_type=std_logic lab=sum_s}
C {lab_pin.sym} -420 200 0 0 {name=l151 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -380 200 2 0 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 500 0 0 {name=Msum0 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -380 470 2 0 {name=l153 sig_type=std_logic lab=sum_s}
C {lab_pin.sym} -380 530 2 0 {name=l154 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 500 0 0 {name=l155 sig_type=std_logic lab=sum}
C {lab_pin.sym} -380 500 2 0 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 500 0 0 {name=Msum1 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -80 470 2 0 {name=l157 sig_type=std_logic lab=sum_s}
C {lab_pin.sym} -80 530 2 0 {name=l158 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 500 0 0 {name=l159 sig_type=std_logic lab=sum}
C {lab_pin.sym} -80 500 2 0 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=Mcas_out0 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 620 170 2 0 {name=l161 sig_type=std_logic lab=vbp_t}
C {lab_pin.sym} 620 230 2 0 {name=l162 sig_type=std_logic lab=mirror_s}
C {lab_pin.sym} 580 200 0 0 {name=l163 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 620 200 2 0 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=Mcas_out1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 920 170 2 0 {name=l165 sig_type=std_logic lab=vbp_t}
C {lab_pin.sym} 920 230 2 0 {name=l166 sig_type=std_logic lab=mirror_s}
C {lab_pin.sym} 880 200 0 0 {name=l167 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 920 200 2 0 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=Mmirror0 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 620 470 2 0 {name=l169 sig_type=std_logic lab=mirror_s}
C {lab_pin.sym} 620 530 2 0 {name=l170 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 500 0 0 {name=l171 sig_type=std_logic lab=sum}
C {lab_pin.sym} 620 500 2 0 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=Mmirror1 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 920 470 2 0 {name=l173 sig_type=std_logic lab=mirror_s}
C {lab_pin.sym} 920 530 2 0 {name=l174 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 500 0 0 {name=l175 sig_type=std_logic lab=sum}
C {lab_pin.sym} 920 500 2 0 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=Mmirror2 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 470 2 0 {name=l177 sig_type=std_logic lab=mirror_s}
C {lab_pin.sym} 1220 530 2 0 {name=l178 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 500 0 0 {name=l179 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1220 500 2 0 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=Mmirror3 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1520 470 2 0 {name=l181 sig_type=std_logic lab=mirror_s}
C {lab_pin.sym} 1520 530 2 0 {name=l182 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 500 0 0 {name=l183 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1520 500 2 0 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 500 0 0 {name=Mdump0 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2120 470 2 0 {name=l185 sig_type=std_logic lab=dump}
C {lab_pin.sym} 2120 530 2 0 {name=l186 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 500 0 0 {name=l187 sig_type=std_logic lab=dump}
C {lab_pin.sym} 2120 500 2 0 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 500 0 0 {name=Mdump1 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2420 470 2 0 {name=l189 sig_type=std_logic lab=dump}
C {lab_pin.sym} 2420 530 2 0 {name=l190 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 500 0 0 {name=l191 sig_type=std_logic lab=dump}
C {lab_pin.sym} 2420 500 2 0 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 1000 0 0 {name=Mvbc l=16u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -380 970 2 0 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 1030 2 0 {name=l194 sig_type=std_logic lab=vbc_d}
C {lab_pin.sym} -420 1000 0 0 {name=l195 sig_type=std_logic lab=vbc}
C {lab_pin.sym} -380 1000 2 0 {name=l196 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1300 0 0 {name=Mvbc_sink l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -380 1270 2 0 {name=l197 sig_type=std_logic lab=vbc_d}
C {lab_pin.sym} -380 1330 2 0 {name=l198 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 1300 0 0 {name=l199 sig_type=std_logic lab=sum}
C {lab_pin.sym} -380 1300 2 0 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 1150 0 0 {name=Cvbc model=cap_cmim w=16.3u l=16.3u m=1 spiceprefix=X}
C {lab_pin.sym} 500 1120 2 0 {name=l201 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 500 1180 2 0 {name=l202 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=Mvcn_src l=16u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 970 2 0 {name=l203 sig_type=std_logic lab=vcn_s}
C {lab_pin.sym} 1220 1030 2 0 {name=l204 sig_type=std_logic lab=vcn_d}
C {lab_pin.sym} 1180 1000 0 0 {name=l205 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1220 1000 2 0 {name=l206 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=Mvcn l=12u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1220 1270 2 0 {name=l207 sig_type=std_logic lab=vcn_d}
C {lab_pin.sym} 1220 1330 2 0 {name=l208 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 1300 0 0 {name=l209 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1220 1300 2 0 {name=l210 sig_type=std_logic lab=vss}
C {ipin.sym} -900 -590 0 0 {name=p_pd lab=pd}
T {----------------------------------------
Steering cut in sleep
----------------------------------------} -700 -1700 0 0 0.25 0.25 {}
T {pd_b on a second input turns each inverter into a NAND, so that in sleep
both steering switches open and the DAC units stop} -700 -1620 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -1300 0 0 {name=Minv_pe0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} -380 -1330 0 1 {name=l9001 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 -1270 0 1 {name=l9002 sig_type=std_logic lab=trim_b0}
C {lab_pin.sym} -420 -1300 0 0 {name=l9003 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} -380 -1300 0 1 {name=l9004 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -1500 0 0 {name=Minv_ne0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} -380 -1530 0 1 {name=l9005 sig_type=std_logic lab=inv_x0}
C {lab_pin.sym} -380 -1470 0 1 {name=l9006 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 -1500 0 0 {name=l9007 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} -380 -1500 0 1 {name=l9008 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -1300 0 0 {name=Mbuf_pe0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} -80 -1330 0 1 {name=l9009 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -1270 0 1 {name=l9010 sig_type=std_logic lab=trim_t0}
C {lab_pin.sym} -120 -1300 0 0 {name=l9011 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} -80 -1300 0 1 {name=l9012 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -1500 0 0 {name=Mbuf_ne0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} -80 -1530 0 1 {name=l9013 sig_type=std_logic lab=buf_x0}
C {lab_pin.sym} -80 -1470 0 1 {name=l9014 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 -1500 0 0 {name=l9015 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} -80 -1500 0 1 {name=l9016 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1300 0 0 {name=Minv_pe1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 320 -1330 0 1 {name=l9017 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -1270 0 1 {name=l9018 sig_type=std_logic lab=trim_b1}
C {lab_pin.sym} 280 -1300 0 0 {name=l9019 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 320 -1300 0 1 {name=l9020 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1500 0 0 {name=Minv_ne1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 320 -1530 0 1 {name=l9021 sig_type=std_logic lab=inv_x1}
C {lab_pin.sym} 320 -1470 0 1 {name=l9022 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -1500 0 0 {name=l9023 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 320 -1500 0 1 {name=l9024 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -1300 0 0 {name=Mbuf_pe1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 620 -1330 0 1 {name=l9025 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -1270 0 1 {name=l9026 sig_type=std_logic lab=trim_t1}
C {lab_pin.sym} 580 -1300 0 0 {name=l9027 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 620 -1300 0 1 {name=l9028 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -1500 0 0 {name=Mbuf_ne1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 620 -1530 0 1 {name=l9029 sig_type=std_logic lab=buf_x1}
C {lab_pin.sym} 620 -1470 0 1 {name=l9030 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -1500 0 0 {name=l9031 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 620 -1500 0 1 {name=l9032 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -1300 0 0 {name=Minv_pe2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1020 -1330 0 1 {name=l9033 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -1270 0 1 {name=l9034 sig_type=std_logic lab=trim_b2}
C {lab_pin.sym} 980 -1300 0 0 {name=l9035 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 1020 -1300 0 1 {name=l9036 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -1500 0 0 {name=Minv_ne2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1020 -1530 0 1 {name=l9037 sig_type=std_logic lab=inv_x2}
C {lab_pin.sym} 1020 -1470 0 1 {name=l9038 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 -1500 0 0 {name=l9039 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 1020 -1500 0 1 {name=l9040 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -1300 0 0 {name=Mbuf_pe2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1320 -1330 0 1 {name=l9041 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -1270 0 1 {name=l9042 sig_type=std_logic lab=trim_t2}
C {lab_pin.sym} 1280 -1300 0 0 {name=l9043 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 1320 -1300 0 1 {name=l9044 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -1500 0 0 {name=Mbuf_ne2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1320 -1530 0 1 {name=l9045 sig_type=std_logic lab=buf_x2}
C {lab_pin.sym} 1320 -1470 0 1 {name=l9046 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 -1500 0 0 {name=l9047 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 1320 -1500 0 1 {name=l9048 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -1300 0 0 {name=Minv_pe3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1720 -1330 0 1 {name=l9049 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 -1270 0 1 {name=l9050 sig_type=std_logic lab=trim_b3}
C {lab_pin.sym} 1680 -1300 0 0 {name=l9051 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 1720 -1300 0 1 {name=l9052 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -1500 0 0 {name=Minv_ne3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1720 -1530 0 1 {name=l9053 sig_type=std_logic lab=inv_x3}
C {lab_pin.sym} 1720 -1470 0 1 {name=l9054 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 -1500 0 0 {name=l9055 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 1720 -1500 0 1 {name=l9056 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -1300 0 0 {name=Mbuf_pe3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2020 -1330 0 1 {name=l9057 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -1270 0 1 {name=l9058 sig_type=std_logic lab=trim_t3}
C {lab_pin.sym} 1980 -1300 0 0 {name=l9059 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 2020 -1300 0 1 {name=l9060 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -1500 0 0 {name=Mbuf_ne3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2020 -1530 0 1 {name=l9061 sig_type=std_logic lab=buf_x3}
C {lab_pin.sym} 2020 -1470 0 1 {name=l9062 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 -1500 0 0 {name=l9063 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 2020 -1500 0 1 {name=l9064 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -1300 0 0 {name=Minv_pe4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2420 -1330 0 1 {name=l9065 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -1270 0 1 {name=l9066 sig_type=std_logic lab=trim_b4}
C {lab_pin.sym} 2380 -1300 0 0 {name=l9067 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 2420 -1300 0 1 {name=l9068 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -1500 0 0 {name=Minv_ne4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2420 -1530 0 1 {name=l9069 sig_type=std_logic lab=inv_x4}
C {lab_pin.sym} 2420 -1470 0 1 {name=l9070 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 -1500 0 0 {name=l9071 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 2420 -1500 0 1 {name=l9072 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -1300 0 0 {name=Mbuf_pe4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2720 -1330 0 1 {name=l9073 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 -1270 0 1 {name=l9074 sig_type=std_logic lab=trim_t4}
C {lab_pin.sym} 2680 -1300 0 0 {name=l9075 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 2720 -1300 0 1 {name=l9076 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -1500 0 0 {name=Mbuf_ne4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2720 -1530 0 1 {name=l9077 sig_type=std_logic lab=buf_x4}
C {lab_pin.sym} 2720 -1470 0 1 {name=l9078 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 -1500 0 0 {name=l9079 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 2720 -1500 0 1 {name=l9080 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -1300 0 0 {name=Minv_pe5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 3120 -1330 0 1 {name=l9081 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3120 -1270 0 1 {name=l9082 sig_type=std_logic lab=trim_b5}
C {lab_pin.sym} 3080 -1300 0 0 {name=l9083 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 3120 -1300 0 1 {name=l9084 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -1500 0 0 {name=Minv_ne5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 3120 -1530 0 1 {name=l9085 sig_type=std_logic lab=inv_x5}
C {lab_pin.sym} 3120 -1470 0 1 {name=l9086 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3080 -1500 0 0 {name=l9087 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 3120 -1500 0 1 {name=l9088 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -1300 0 0 {name=Mbuf_pe5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 3420 -1330 0 1 {name=l9089 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3420 -1270 0 1 {name=l9090 sig_type=std_logic lab=trim_t5}
C {lab_pin.sym} 3380 -1300 0 0 {name=l9091 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 3420 -1300 0 1 {name=l9092 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -1500 0 0 {name=Mbuf_ne5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 3420 -1530 0 1 {name=l9093 sig_type=std_logic lab=buf_x5}
C {lab_pin.sym} 3420 -1470 0 1 {name=l9094 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3380 -1500 0 0 {name=l9095 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 3420 -1500 0 1 {name=l9096 sig_type=std_logic lab=vss}
T {----------------------------------------
Power-down and held bias lines
----------------------------------------} 4400 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 0 0 0 {name=Mpd_p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 4520 -30 0 1 {name=l9097 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4520 30 0 1 {name=l9098 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 4480 0 0 0 {name=l9099 sig_type=std_logic lab=pd}
C {lab_pin.sym} 4520 0 0 1 {name=l9100 sig_type=std_logic lab=vdd}
T {local inverse of pd, minimum size} 4540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 200 0 0 {name=Mpd_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 4520 170 0 1 {name=l9101 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 4520 230 0 1 {name=l9102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4480 200 0 0 {name=l9103 sig_type=std_logic lab=pd}
C {lab_pin.sym} 4520 200 0 1 {name=l9104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4850 200 0 0 {name=Msum_off l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 4870 170 0 1 {name=l9105 sig_type=std_logic lab=sum}
C {lab_pin.sym} 4870 230 0 1 {name=l9106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4830 200 0 0 {name=l9107 sig_type=std_logic lab=pd}
C {lab_pin.sym} 4870 200 0 1 {name=l9108 sig_type=std_logic lab=vss}
T {holds the sum diode and the mirror at vss in sleep;
L 0.5u keeps its leakage off the sum when awake} 4890 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4850 0 0 0 {name=Mvbp_t_off l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 4870 -30 0 1 {name=l9109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4870 30 0 1 {name=l9110 sig_type=std_logic lab=vbp_t}
C {lab_pin.sym} 4830 0 0 0 {name=l9111 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 4870 0 0 1 {name=l9112 sig_type=std_logic lab=vdd}
T {pulls vbp_t to vdd in sleep, since its diode
in the unit array cannot be cut} 4890 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 200 0 0 {name=Mvbc_link_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 5220 170 0 1 {name=l9113 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 5220 230 0 1 {name=l9114 sig_type=std_logic lab=vbc_d}
C {lab_pin.sym} 5180 200 0 0 {name=l9115 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 5220 200 0 1 {name=l9116 sig_type=std_logic lab=vss}
T {cuts the vbc diode in sleep, so that vbc holds on its
0.8 pF; NMOS, since vbc sits 0.3 to 0.5 V above vss} 5240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 0 0 0 {name=Mvbc_link_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 5220 -30 0 1 {name=l9117 sig_type=std_logic lab=vbc_d}
C {lab_pin.sym} 5220 30 0 1 {name=l9118 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 5180 0 0 0 {name=l9119 sig_type=std_logic lab=pd}
C {lab_pin.sym} 5220 0 0 1 {name=l9120 sig_type=std_logic lab=vdd}
T {PMOS half, for vbc at fast and 1.32 V} 5240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5550 0 0 0 {name=Mvcn_on l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 5570 -30 0 1 {name=l9121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5570 30 0 1 {name=l9122 sig_type=std_logic lab=vcn_s}
C {lab_pin.sym} 5530 0 0 0 {name=l9123 sig_type=std_logic lab=pd}
C {lab_pin.sym} 5570 0 0 1 {name=l9124 sig_type=std_logic lab=vdd}
T {cuts Mvcn_src in sleep; 1 mV at 0.27 uA, in series
with a source whose Vsd has 0.3 V to spare} 5590 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5550 200 0 0 {name=Mvcn_link_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 5570 170 0 1 {name=l9125 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 5570 230 0 1 {name=l9126 sig_type=std_logic lab=vcn_d}
C {lab_pin.sym} 5530 200 0 0 {name=l9127 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 5570 200 0 1 {name=l9128 sig_type=std_logic lab=vss}
T {cuts the vcn diode in sleep, so that the NMOS
cascode gates hold vcn} 5590 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5900 0 0 0 {name=Mvcn_link_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 5920 -30 0 1 {name=l9129 sig_type=std_logic lab=vcn_d}
C {lab_pin.sym} 5920 30 0 1 {name=l9130 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 5880 0 0 0 {name=l9131 sig_type=std_logic lab=pd}
C {lab_pin.sym} 5920 0 0 1 {name=l9132 sig_type=std_logic lab=vdd}
T {PMOS half, as for vbc} 5940 40 0 0 0.2 0.2 {}
