v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================================
mulref_ramp.sch  -  replica ramp capacitor, reset and cascode
========================================================================} -40 -420 0 0 0.3 0.3 {}
T {----------------------------------------
Cascode gate select
----------------------------------------} -60 -150 0 0 0.25 0.25 {}
T {logic size} -60 50 0 0 0.2 0.2 {}
T {logic size} -60 300 0 0 0.2 0.2 {}
T {pass gate, no DC current;
settles 60 fF of gates in ns} 240 300 0 0 0.2 0.2 {}
T {pass gate, other half} 240 50 0 0 0.2 0.2 {}
T {pulls the cascode gates to vdd
while cal_en is low} 540 50 0 0 0.2 0.2 {}
T {----------------------------------------
Replica cascode, one per replica unit
----------------------------------------} 840 -150 0 0 0.25 0.25 {}
T {same device as the output cascode;
0.2 to 0.46 V of Vds at the tap} 840 50 0 0 0.2 0.2 {}
T {as Mcas0} 1090 50 0 0 0.2 0.2 {}
T {as Mcas0} 1340 50 0 0 0.2 0.2 {}
T {as Mcas0} 1590 50 0 0 0.2 0.2 {}
T {----------------------------------------
Ramp capacitor and reset
----------------------------------------} 840 200 0 0 0.25 0.25 {}
T {0.8 pF each, 3.2 pF in all} 840 400 0 0 0.2 0.2 {}
T {R_on 560 Ohm at ss, 0 C, 1.08 V;
small area keeps the injection near 0.4 mV} 1840 400 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -220 0 0 {name=p3 lab=rep}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=vbc}
C {ipin.sym} -300 -140 0 0 {name=p5 lab=ramp_rst}
C {ipin.sym} -300 -100 0 0 {name=p6 lab=cal_en}
C {opin.sym} -300 -60 0 1 {name=p7 lab=ramp}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Menp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=Menn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 220 0 1 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 280 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 250 0 0 {name=l7 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} 20 250 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=Mpassn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 320 220 0 1 {name=l9 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 320 280 0 1 {name=l10 sig_type=std_logic lab=gate}
C {lab_pin.sym} 280 250 0 0 {name=l11 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} 320 250 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=Mpassp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 320 -30 0 1 {name=l13 sig_type=std_logic lab=gate}
C {lab_pin.sym} 320 30 0 1 {name=l14 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 280 0 0 0 {name=l15 sig_type=std_logic lab=enb}
C {lab_pin.sym} 320 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Mcut l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 620 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 30 0 1 {name=l18 sig_type=std_logic lab=gate}
C {lab_pin.sym} 580 0 0 0 {name=l19 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} 620 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=Mcas0 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 920 -30 0 1 {name=l21 sig_type=std_logic lab=rep}
C {lab_pin.sym} 920 30 0 1 {name=l22 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 880 0 0 0 {name=l23 sig_type=std_logic lab=gate}
C {lab_pin.sym} 920 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 0 0 0 {name=Mcas1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1170 -30 0 1 {name=l25 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1170 30 0 1 {name=l26 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1130 0 0 0 {name=l27 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1170 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=Mcas2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1420 -30 0 1 {name=l29 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1420 30 0 1 {name=l30 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1380 0 0 0 {name=l31 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1420 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 0 0 0 {name=Mcas3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1670 -30 0 1 {name=l33 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1670 30 0 1 {name=l34 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1630 0 0 0 {name=l35 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1670 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 900 350 0 0 {name=Cramp0 model=cap_cmim w=23.04e-6 l=23.04e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 320 0 0 {name=l37 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 900 380 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1150 350 0 0 {name=Cramp1 model=cap_cmim w=23.04e-6 l=23.04e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1150 320 0 0 {name=l39 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1150 380 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 350 0 0 {name=Cramp2 model=cap_cmim w=23.04e-6 l=23.04e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 320 0 0 {name=l41 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1400 380 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1650 350 0 0 {name=Cramp3 model=cap_cmim w=23.04e-6 l=23.04e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1650 320 0 0 {name=l43 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1650 380 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 350 0 0 {name=Mrst l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 1920 320 0 1 {name=l45 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1920 380 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 350 0 0 {name=l47 sig_type=std_logic lab=ramp_rst}
C {lab_pin.sym} 1920 350 0 1 {name=l48 sig_type=std_logic lab=vss}
