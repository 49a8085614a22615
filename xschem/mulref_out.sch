v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================================
mulref_out.sch  -  one cascoded output with ratio switches
========================================================================} -700 -1500 0 0 0.4 0.4 {}
T {Cascodes: unit 0 always on, r0 enables unit 1, r1 units 2 and 3} -700 -1100 0 0 0.3 0.3 {}
T {cascode, W 2u L 0.5u as in the replica,
saturated with 0.2 V of Vsd at slow} -440 -840 0 0 0.18 0.18 {}
T {Break-before-make for gate1: the pull-up releases before the pass gate closes} -600 -500 0 0 0.3 0.3 {}
T {logic, minimum size} -440 -240 0 0 0.18 0.18 {}
T {pulls the cascode gate to vdd, cuts the unit} 760 -240 0 0 0.18 0.18 {}
T {passes vbc_local, about 0.8 V of Vgs at slow} 760 360 0 0 0.18 0.18 {}
T {Break-before-make for gate2: the pull-up releases before the pass gate closes} 1400 -500 0 0 0.3 0.3 {}
C {iopin.sym} -900 -1300 0 0 {name=p0 lab=vdd}
C {iopin.sym} -900 -1270 0 0 {name=p1 lab=vss}
C {ipin.sym} -900 -1240 0 0 {name=p2 lab=vbc}
C {ipin.sym} -900 -1210 0 0 {name=p3 lab=r0}
C {ipin.sym} -900 -1180 0 0 {name=p4 lab=r1}
C {iopin.sym} -900 -1150 0 0 {name=p5 lab=u0}
C {iopin.sym} -900 -1120 0 0 {name=p6 lab=u1}
C {iopin.sym} -900 -1090 0 0 {name=p7 lab=u2}
C {iopin.sym} -900 -1060 0 0 {name=p8 lab=u3}
C {opin.sym} -900 -1030 0 0 {name=p9 lab=iout}
C {ipin.sym} -900 -1000 0 0 {name=p10 lab=vbp_t}
C {iopin.sym} -900 -970 0 0 {name=p11 lab=vbp_s}
C {ipin.sym} -900 -940 0 0 {name=p12 lab=cal_en}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -900 0 0 {name=Mcas0 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} -380 -930 2 0 {name=l1 sig_type=std_logic lab=u0}
C {lab_pin.sym} -380 -870 2 0 {name=l2 sig_type=std_logic lab=iout}
C {lab_pin.sym} -420 -900 0 0 {name=l3 sig_type=std_logic lab=vbc_local}
C {lab_pin.sym} -380 -900 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -900 0 0 {name=Mcas1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 -930 2 0 {name=l5 sig_type=std_logic lab=u1}
C {lab_pin.sym} 20 -870 2 0 {name=l6 sig_type=std_logic lab=iout}
C {lab_pin.sym} -20 -900 0 0 {name=l7 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 20 -900 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -900 0 0 {name=Mcas2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 -930 2 0 {name=l9 sig_type=std_logic lab=u2}
C {lab_pin.sym} 420 -870 2 0 {name=l10 sig_type=std_logic lab=iout}
C {lab_pin.sym} 380 -900 0 0 {name=l11 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 420 -900 2 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -900 0 0 {name=Mcas3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 820 -930 2 0 {name=l13 sig_type=std_logic lab=u3}
C {lab_pin.sym} 820 -870 2 0 {name=l14 sig_type=std_logic lab=iout}
C {lab_pin.sym} 780 -900 0 0 {name=l15 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 820 -900 2 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -300 0 0 {name=Mnor_pa0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} -380 -330 2 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 -270 2 0 {name=l18 sig_type=std_logic lab=gate1_nor_x}
C {lab_pin.sym} -420 -300 0 0 {name=l19 sig_type=std_logic lab=r0_on}
C {lab_pin.sym} -380 -300 2 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 0 0 0 {name=Mnor_pb0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} -380 -30 2 0 {name=l21 sig_type=std_logic lab=gate1_nor_x}
C {lab_pin.sym} -380 30 2 0 {name=l22 sig_type=std_logic lab=gate1_release_b}
C {lab_pin.sym} -420 0 0 0 {name=l23 sig_type=std_logic lab=gate1_close}
C {lab_pin.sym} -380 0 2 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 300 0 0 {name=Mnor_na0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} -380 270 2 0 {name=l25 sig_type=std_logic lab=gate1_release_b}
C {lab_pin.sym} -380 330 2 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 300 0 0 {name=l27 sig_type=std_logic lab=r0_on}
C {lab_pin.sym} -380 300 2 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 300 0 0 {name=Mnor_nb0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} -80 270 2 0 {name=l29 sig_type=std_logic lab=gate1_release_b}
C {lab_pin.sym} -80 330 2 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 300 0 0 {name=l31 sig_type=std_logic lab=gate1_close}
C {lab_pin.sym} -80 300 2 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=Mrelease_p0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 220 -330 2 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -270 2 0 {name=l34 sig_type=std_logic lab=gate1_release}
C {lab_pin.sym} 180 -300 0 0 {name=l35 sig_type=std_logic lab=gate1_release_b}
C {lab_pin.sym} 220 -300 2 0 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mrelease_n0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 220 -30 2 0 {name=l37 sig_type=std_logic lab=gate1_release}
C {lab_pin.sym} 220 30 2 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l39 sig_type=std_logic lab=gate1_release_b}
C {lab_pin.sym} 220 0 2 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 700 0 0 {name=Mnand_pa0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} -380 670 2 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 730 2 0 {name=l42 sig_type=std_logic lab=gate1_close_b}
C {lab_pin.sym} -420 700 0 0 {name=l43 sig_type=std_logic lab=r0_on}
C {lab_pin.sym} -380 700 2 0 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 700 0 0 {name=Mnand_pb0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} -80 670 2 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 730 2 0 {name=l46 sig_type=std_logic lab=gate1_close_b}
C {lab_pin.sym} -120 700 0 0 {name=l47 sig_type=std_logic lab=gate1_release}
C {lab_pin.sym} -80 700 2 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1000 0 0 {name=Mnand_na0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} -380 970 2 0 {name=l49 sig_type=std_logic lab=gate1_close_b}
C {lab_pin.sym} -380 1030 2 0 {name=l50 sig_type=std_logic lab=gate1_nand_x}
C {lab_pin.sym} -420 1000 0 0 {name=l51 sig_type=std_logic lab=r0_on}
C {lab_pin.sym} -380 1000 2 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1300 0 0 {name=Mnand_nb0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} -380 1270 2 0 {name=l53 sig_type=std_logic lab=gate1_nand_x}
C {lab_pin.sym} -380 1330 2 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 1300 0 0 {name=l55 sig_type=std_logic lab=gate1_release}
C {lab_pin.sym} -380 1300 2 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 700 0 0 {name=Mclose_p0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 220 670 2 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 730 2 0 {name=l58 sig_type=std_logic lab=gate1_close}
C {lab_pin.sym} 180 700 0 0 {name=l59 sig_type=std_logic lab=gate1_close_b}
C {lab_pin.sym} 220 700 2 0 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=Mclose_n0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 220 970 2 0 {name=l61 sig_type=std_logic lab=gate1_close}
C {lab_pin.sym} 220 1030 2 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 1000 0 0 {name=l63 sig_type=std_logic lab=gate1_close_b}
C {lab_pin.sym} 220 1000 2 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=Mpullup0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 820 -330 2 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -270 2 0 {name=l66 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 780 -300 0 0 {name=l67 sig_type=std_logic lab=gate1_release}
C {lab_pin.sym} 820 -300 2 0 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=Mpass0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 820 270 2 0 {name=l69 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 820 330 2 0 {name=l70 sig_type=std_logic lab=vbc_local}
C {lab_pin.sym} 780 300 0 0 {name=l71 sig_type=std_logic lab=gate1_close}
C {lab_pin.sym} 820 300 2 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=Mnor_pa1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1620 -330 2 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -270 2 0 {name=l74 sig_type=std_logic lab=gate2_nor_x}
C {lab_pin.sym} 1580 -300 0 0 {name=l75 sig_type=std_logic lab=r1_on}
C {lab_pin.sym} 1620 -300 2 0 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=Mnor_pb1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1620 -30 2 0 {name=l77 sig_type=std_logic lab=gate2_nor_x}
C {lab_pin.sym} 1620 30 2 0 {name=l78 sig_type=std_logic lab=gate2_release_b}
C {lab_pin.sym} 1580 0 0 0 {name=l79 sig_type=std_logic lab=gate2_close}
C {lab_pin.sym} 1620 0 2 0 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=Mnor_na1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1620 270 2 0 {name=l81 sig_type=std_logic lab=gate2_release_b}
C {lab_pin.sym} 1620 330 2 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 300 0 0 {name=l83 sig_type=std_logic lab=r1_on}
C {lab_pin.sym} 1620 300 2 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 300 0 0 {name=Mnor_nb1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1920 270 2 0 {name=l85 sig_type=std_logic lab=gate2_release_b}
C {lab_pin.sym} 1920 330 2 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 300 0 0 {name=l87 sig_type=std_logic lab=gate2_close}
C {lab_pin.sym} 1920 300 2 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -300 0 0 {name=Mrelease_p1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2220 -330 2 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 -270 2 0 {name=l90 sig_type=std_logic lab=gate2_release}
C {lab_pin.sym} 2180 -300 0 0 {name=l91 sig_type=std_logic lab=gate2_release_b}
C {lab_pin.sym} 2220 -300 2 0 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=Mrelease_n1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2220 -30 2 0 {name=l93 sig_type=std_logic lab=gate2_release}
C {lab_pin.sym} 2220 30 2 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 0 0 0 {name=l95 sig_type=std_logic lab=gate2_release_b}
C {lab_pin.sym} 2220 0 2 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 700 0 0 {name=Mnand_pa1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1620 670 2 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 730 2 0 {name=l98 sig_type=std_logic lab=gate2_close_b}
C {lab_pin.sym} 1580 700 0 0 {name=l99 sig_type=std_logic lab=r1_on}
C {lab_pin.sym} 1620 700 2 0 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 700 0 0 {name=Mnand_pb1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1920 670 2 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 730 2 0 {name=l102 sig_type=std_logic lab=gate2_close_b}
C {lab_pin.sym} 1880 700 0 0 {name=l103 sig_type=std_logic lab=gate2_release}
C {lab_pin.sym} 1920 700 2 0 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=Mnand_na1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1620 970 2 0 {name=l105 sig_type=std_logic lab=gate2_close_b}
C {lab_pin.sym} 1620 1030 2 0 {name=l106 sig_type=std_logic lab=gate2_nand_x}
C {lab_pin.sym} 1580 1000 0 0 {name=l107 sig_type=std_logic lab=r1_on}
C {lab_pin.sym} 1620 1000 2 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1300 0 0 {name=Mnand_nb1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1620 1270 2 0 {name=l109 sig_type=std_logic lab=gate2_nand_x}
C {lab_pin.sym} 1620 1330 2 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1300 0 0 {name=l111 sig_type=std_logic lab=gate2_release}
C {lab_pin.sym} 1620 1300 2 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 700 0 0 {name=Mclose_p1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2220 670 2 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 730 2 0 {name=l114 sig_type=std_logic lab=gate2_close}
C {lab_pin.sym} 2180 700 0 0 {name=l115 sig_type=std_logic lab=gate2_close_b}
C {lab_pin.sym} 2220 700 2 0 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1000 0 0 {name=Mclose_n1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2220 970 2 0 {name=l117 sig_type=std_logic lab=gate2_close}
C {lab_pin.sym} 2220 1030 2 0 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 1000 0 0 {name=l119 sig_type=std_logic lab=gate2_close_b}
C {lab_pin.sym} 2220 1000 2 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -300 0 0 {name=Mpullup1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2820 -330 2 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 -270 2 0 {name=l122 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 2780 -300 0 0 {name=l123 sig_type=std_logic lab=gate2_release}
C {lab_pin.sym} 2820 -300 2 0 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=Mpass1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2820 270 2 0 {name=l125 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 2820 330 2 0 {name=l126 sig_type=std_logic lab=vbc_local}
C {lab_pin.sym} 2780 300 0 0 {name=l127 sig_type=std_logic lab=gate2_close}
C {lab_pin.sym} 2820 300 2 0 {name=l128 sig_type=std_logic lab=vss}
T {Gate line of units 1 to 3, behind 600 kOhm from vbp_t, so that a ratio step kicks this output alone} -700 1500 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -400 1700 0 0 {name=Rline0 w=0.5e-6 l=145.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 1670 0 1 {name=l129 sig_type=std_logic lab=vbp_t}
C {lab_pin.sym} -400 1730 0 1 {name=l130 sig_type=std_logic lab=line1}
C {sg13g2_pr/rppd.sym} -150 1700 0 0 {name=Rline1 w=0.5e-6 l=145.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -150 1670 0 1 {name=l131 sig_type=std_logic lab=line1}
C {lab_pin.sym} -150 1730 0 1 {name=l132 sig_type=std_logic lab=line2}
C {sg13g2_pr/rppd.sym} 100 1700 0 0 {name=Rline2 w=0.5e-6 l=145.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1670 0 1 {name=l133 sig_type=std_logic lab=line2}
C {lab_pin.sym} 100 1730 0 1 {name=l134 sig_type=std_logic lab=line3}
C {sg13g2_pr/rppd.sym} 350 1700 0 0 {name=Rline3 w=0.5e-6 l=145.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 350 1670 0 1 {name=l135 sig_type=std_logic lab=line3}
C {lab_pin.sym} 350 1730 0 1 {name=l136 sig_type=std_logic lab=line4}
C {sg13g2_pr/rppd.sym} 600 1700 0 0 {name=Rline4 w=0.5e-6 l=145.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1670 0 1 {name=l137 sig_type=std_logic lab=line4}
C {lab_pin.sym} 600 1730 0 1 {name=l138 sig_type=std_logic lab=line5}
C {sg13g2_pr/rppd.sym} 850 1700 0 0 {name=Rline5 w=0.5e-6 l=145.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 850 1670 0 1 {name=l139 sig_type=std_logic lab=line5}
C {lab_pin.sym} 850 1730 0 1 {name=l140 sig_type=std_logic lab=line6}
C {sg13g2_pr/rppd.sym} 1100 1700 0 0 {name=Rline6 w=0.5e-6 l=145.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 1670 0 1 {name=l141 sig_type=std_logic lab=line6}
C {lab_pin.sym} 1100 1730 0 1 {name=l142 sig_type=std_logic lab=line7}
C {sg13g2_pr/rppd.sym} 1350 1700 0 0 {name=Rline7 w=0.5e-6 l=145.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 1670 0 1 {name=l143 sig_type=std_logic lab=line7}
C {lab_pin.sym} 1350 1730 0 1 {name=l144 sig_type=std_logic lab=vbp_s}
T {8 x 75 kOhm: with the 0.45 pF of units 1 to 3 and the dummies, 0.27 us,
slow against a kick and fast against the 2 us settling of this output} -440 1780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1700 0 0 {name=Mbypass_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1820 1670 2 0 {name=l145 sig_type=std_logic lab=vbp_t}
C {lab_pin.sym} 1820 1730 2 0 {name=l146 sig_type=std_logic lab=vbp_s}
C {lab_pin.sym} 1780 1700 0 0 {name=l147 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} 1820 1700 2 0 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1700 0 0 {name=Mbypass_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2120 1670 2 0 {name=l149 sig_type=std_logic lab=vbp_s}
C {lab_pin.sym} 2120 1730 2 0 {name=l150 sig_type=std_logic lab=vbp_t}
C {lab_pin.sym} 2080 1700 0 0 {name=l151 sig_type=std_logic lab=cal_en_b}
C {lab_pin.sym} 2120 1700 2 0 {name=l152 sig_type=std_logic lab=vdd}
T {shorts the line while cal_en is high, so that
vbp_t settles during the trim as fast as before} 1760 1780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1700 0 0 {name=Mcal_p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2420 1670 2 0 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 1730 2 0 {name=l154 sig_type=std_logic lab=cal_en_b}
C {lab_pin.sym} 2380 1700 0 0 {name=l155 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} 2420 1700 2 0 {name=l156 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1700 0 0 {name=Mcal_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2720 1670 2 0 {name=l157 sig_type=std_logic lab=cal_en_b}
C {lab_pin.sym} 2720 1730 2 0 {name=l158 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 1700 0 0 {name=l159 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} 2720 1700 2 0 {name=l160 sig_type=std_logic lab=vss}
T {inverter for the bypass, minimum size} 2360 1780 0 0 0.18 0.18 {}
T {Charge dummies and drain clamps} -700 1950 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 2150 0 0 {name=Mdummy1 l=2.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -380 2120 2 0 {name=l161 sig_type=std_logic lab=gate1_close}
C {lab_pin.sym} -380 2180 2 0 {name=l162 sig_type=std_logic lab=gate1_close}
C {lab_pin.sym} -420 2150 0 0 {name=l163 sig_type=std_logic lab=vbp_s}
C {lab_pin.sym} -380 2150 2 0 {name=l164 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 2150 0 0 {name=Mdummy2 l=2.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -80 2120 2 0 {name=l165 sig_type=std_logic lab=gate2_close}
C {lab_pin.sym} -80 2180 2 0 {name=l166 sig_type=std_logic lab=gate2_close}
C {lab_pin.sym} -120 2150 0 0 {name=l167 sig_type=std_logic lab=vbp_s}
C {lab_pin.sym} -80 2150 2 0 {name=l168 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2150 0 0 {name=Mdummy3 l=2.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 220 2120 2 0 {name=l169 sig_type=std_logic lab=gate2_close}
C {lab_pin.sym} 220 2180 2 0 {name=l170 sig_type=std_logic lab=gate2_close}
C {lab_pin.sym} 180 2150 0 0 {name=l171 sig_type=std_logic lab=vbp_s}
C {lab_pin.sym} 220 2150 2 0 {name=l172 sig_type=std_logic lab=vdd}
T {PMOS caps, W 1u L 2.5u, about a third of a unit's channel: they invert as a unit
leaves triode and take up the charge that it gives back to vbp_s} -440 2230 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2150 0 0 {name=Mclamp1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 920 2120 2 0 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 2180 2 0 {name=l174 sig_type=std_logic lab=u1}
C {lab_pin.sym} 880 2150 0 0 {name=l175 sig_type=std_logic lab=gate1_close}
C {lab_pin.sym} 920 2150 2 0 {name=l176 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2150 0 0 {name=Mclamp2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1220 2120 2 0 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 2180 2 0 {name=l178 sig_type=std_logic lab=u2}
C {lab_pin.sym} 1180 2150 0 0 {name=l179 sig_type=std_logic lab=gate2_close}
C {lab_pin.sym} 1220 2150 2 0 {name=l180 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2150 0 0 {name=Mclamp3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1520 2120 2 0 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 2180 2 0 {name=l182 sig_type=std_logic lab=u3}
C {lab_pin.sym} 1480 2150 0 0 {name=l183 sig_type=std_logic lab=gate2_close}
C {lab_pin.sym} 1520 2150 2 0 {name=l184 sig_type=std_logic lab=vdd}
T {hold a cut unit's drain at vdd, so that it enters triode
as fast as it leaves it; L 0.5u for low leakage when off} 860 2230 0 0 0.18 0.18 {}
T {Cascode gate bias of this output, filtered from the shared vbc} -700 2400 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -400 2600 0 0 {name=Rvbc0 w=0.5e-6 l=121.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 2570 0 1 {name=l185 sig_type=std_logic lab=vbc}
C {lab_pin.sym} -400 2630 0 1 {name=l186 sig_type=std_logic lab=vbc_filter1}
C {sg13g2_pr/rppd.sym} -150 2600 0 0 {name=Rvbc1 w=0.5e-6 l=121.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -150 2570 0 1 {name=l187 sig_type=std_logic lab=vbc_filter1}
C {lab_pin.sym} -150 2630 0 1 {name=l188 sig_type=std_logic lab=vbc_filter2}
C {sg13g2_pr/rppd.sym} 100 2600 0 0 {name=Rvbc2 w=0.5e-6 l=121.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 2570 0 1 {name=l189 sig_type=std_logic lab=vbc_filter2}
C {lab_pin.sym} 100 2630 0 1 {name=l190 sig_type=std_logic lab=vbc_filter3}
C {sg13g2_pr/rppd.sym} 350 2600 0 0 {name=Rvbc3 w=0.5e-6 l=121.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 350 2570 0 1 {name=l191 sig_type=std_logic lab=vbc_filter3}
C {lab_pin.sym} 350 2630 0 1 {name=l192 sig_type=std_logic lab=vbc_filter4}
C {sg13g2_pr/rppd.sym} 600 2600 0 0 {name=Rvbc4 w=0.5e-6 l=121.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2570 0 1 {name=l193 sig_type=std_logic lab=vbc_filter4}
C {lab_pin.sym} 600 2630 0 1 {name=l194 sig_type=std_logic lab=vbc_filter5}
C {sg13g2_pr/rppd.sym} 850 2600 0 0 {name=Rvbc5 w=0.5e-6 l=121.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 850 2570 0 1 {name=l195 sig_type=std_logic lab=vbc_filter5}
C {lab_pin.sym} 850 2630 0 1 {name=l196 sig_type=std_logic lab=vbc_filter6}
C {sg13g2_pr/rppd.sym} 1100 2600 0 0 {name=Rvbc6 w=0.5e-6 l=121.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 2570 0 1 {name=l197 sig_type=std_logic lab=vbc_filter6}
C {lab_pin.sym} 1100 2630 0 1 {name=l198 sig_type=std_logic lab=vbc_filter7}
C {sg13g2_pr/rppd.sym} 1350 2600 0 0 {name=Rvbc7 w=0.5e-6 l=121.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 2570 0 1 {name=l199 sig_type=std_logic lab=vbc_filter7}
C {lab_pin.sym} 1350 2630 0 1 {name=l200 sig_type=std_logic lab=vbc_local}
C {sg13g2_pr/cap_cmim.sym} 1800 2600 0 0 {name=Cvbc model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 2570 0 1 {name=l201 sig_type=std_logic lab=vbc_local}
C {lab_pin.sym} 1800 2630 0 1 {name=l202 sig_type=std_logic lab=vdd}
T {8 x 62.5 kOhm and 0.1 pF, about 85 ns with the cascode gates: their swing on a ratio step
reaches the other outputs' cascodes slowly, not as a nanosecond step} -440 2680 0 0 0.18 0.18 {}
C {ipin.sym} -900 -910 0 0 {name=p_pd lab=pd}
T {----------------------------------------
Power-down: r0 and r1 are gated by pd
----------------------------------------} 3400 -1100 0 0 0.25 0.25 {}
T {In sleep every ratio switch releases, so units 1 to 3 are cut by their cascode gates.
Unit 0 is cut by vbp_t, which the DAC pulls to vdd; a switch in its cascode gate
took ten times the Newton iterations in the trim searches' held runs} 3400 -1000 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 0 0 0 {name=Mratio_pa0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 3420 -30 0 1 {name=l9001 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3420 30 0 1 {name=l9002 sig_type=std_logic lab=r0_off}
C {lab_pin.sym} 3380 0 0 0 {name=l9003 sig_type=std_logic lab=r0}
C {lab_pin.sym} 3420 0 0 1 {name=l9004 sig_type=std_logic lab=vdd}
T {r0_on = r0 and not pd, minimum size} 3440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 0 0 0 {name=Mratio_pb0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 3720 -30 0 1 {name=l9005 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3720 30 0 1 {name=l9006 sig_type=std_logic lab=r0_off}
C {lab_pin.sym} 3680 0 0 0 {name=l9007 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 3720 0 0 1 {name=l9008 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 300 0 0 {name=Mratio_na0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 3420 270 0 1 {name=l9009 sig_type=std_logic lab=r0_off}
C {lab_pin.sym} 3420 330 0 1 {name=l9010 sig_type=std_logic lab=ratio_x0}
C {lab_pin.sym} 3380 300 0 0 {name=l9011 sig_type=std_logic lab=r0}
C {lab_pin.sym} 3420 300 0 1 {name=l9012 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 300 0 0 {name=Mratio_nb0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 3720 270 0 1 {name=l9013 sig_type=std_logic lab=ratio_x0}
C {lab_pin.sym} 3720 330 0 1 {name=l9014 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3680 300 0 0 {name=l9015 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 3720 300 0 1 {name=l9016 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 0 0 0 {name=Mratio_p0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 4020 -30 0 1 {name=l9017 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4020 30 0 1 {name=l9018 sig_type=std_logic lab=r0_on}
C {lab_pin.sym} 3980 0 0 0 {name=l9019 sig_type=std_logic lab=r0_off}
C {lab_pin.sym} 4020 0 0 1 {name=l9020 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 300 0 0 {name=Mratio_n0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 4020 270 0 1 {name=l9021 sig_type=std_logic lab=r0_on}
C {lab_pin.sym} 4020 330 0 1 {name=l9022 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3980 300 0 0 {name=l9023 sig_type=std_logic lab=r0_off}
C {lab_pin.sym} 4020 300 0 1 {name=l9024 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 0 0 0 {name=Mratio_pa1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 4420 -30 0 1 {name=l9025 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4420 30 0 1 {name=l9026 sig_type=std_logic lab=r1_off}
C {lab_pin.sym} 4380 0 0 0 {name=l9027 sig_type=std_logic lab=r1}
C {lab_pin.sym} 4420 0 0 1 {name=l9028 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 0 0 0 {name=Mratio_pb1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 4720 -30 0 1 {name=l9029 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4720 30 0 1 {name=l9030 sig_type=std_logic lab=r1_off}
C {lab_pin.sym} 4680 0 0 0 {name=l9031 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 4720 0 0 1 {name=l9032 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 300 0 0 {name=Mratio_na1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 4420 270 0 1 {name=l9033 sig_type=std_logic lab=r1_off}
C {lab_pin.sym} 4420 330 0 1 {name=l9034 sig_type=std_logic lab=ratio_x1}
C {lab_pin.sym} 4380 300 0 0 {name=l9035 sig_type=std_logic lab=r1}
C {lab_pin.sym} 4420 300 0 1 {name=l9036 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 300 0 0 {name=Mratio_nb1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 4720 270 0 1 {name=l9037 sig_type=std_logic lab=ratio_x1}
C {lab_pin.sym} 4720 330 0 1 {name=l9038 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4680 300 0 0 {name=l9039 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 4720 300 0 1 {name=l9040 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 0 0 0 {name=Mratio_p1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 5020 -30 0 1 {name=l9041 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5020 30 0 1 {name=l9042 sig_type=std_logic lab=r1_on}
C {lab_pin.sym} 4980 0 0 0 {name=l9043 sig_type=std_logic lab=r1_off}
C {lab_pin.sym} 5020 0 0 1 {name=l9044 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 300 0 0 {name=Mratio_n1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 5020 270 0 1 {name=l9045 sig_type=std_logic lab=r1_on}
C {lab_pin.sym} 5020 330 0 1 {name=l9046 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4980 300 0 0 {name=l9047 sig_type=std_logic lab=r1_off}
C {lab_pin.sym} 5020 300 0 1 {name=l9048 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 0 0 0 {name=Mpd_p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 5420 -30 0 1 {name=l9049 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5420 30 0 1 {name=l9050 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 5380 0 0 0 {name=l9051 sig_type=std_logic lab=pd}
C {lab_pin.sym} 5420 0 0 1 {name=l9052 sig_type=std_logic lab=vdd}
T {local inverse of pd, minimum size} 5440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 300 0 0 {name=Mpd_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 5420 270 0 1 {name=l9053 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 5420 330 0 1 {name=l9054 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5380 300 0 0 {name=l9055 sig_type=std_logic lab=pd}
C {lab_pin.sym} 5420 300 0 1 {name=l9056 sig_type=std_logic lab=vss}
