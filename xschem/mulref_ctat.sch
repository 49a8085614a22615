v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================================
mulref_ctat.sch  -  CTAT current and the DAC line
========================================================================} -1700 -520 0 0 0.3 0.3 {}
C {iopin.sym} -1600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1600 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -1600 -320 0 0 {name=p3 lab=vbp_ref}
C {ipin.sym} -1600 -280 0 0 {name=p4 lab=started}
C {opin.sym} -1600 -240 0 1 {name=p5 lab=vbp_dac}
T {----------------------------------------
PNP and its PTAT bias
----------------------------------------} -1660 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 0 0 0 {name=Mpe l=4u w=6.5u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.19p ad=1.19p ps=11.76u pd=11.76u}
C {lab_pin.sym} -1380 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1380 30 0 1 {name=l2 sig_type=std_logic lab=emitter}
C {lab_pin.sym} -1420 0 0 0 {name=l3 sig_type=std_logic lab=vbp_ref}
C {lab_pin.sym} -1380 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {13 reference fingers, 0.12 uA PTAT} -1360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} -1400 200 0 0 {name=Q1 model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
C {lab_pin.sym} -1380 170 0 1 {name=l5 sig_type=std_logic lab=emitter}
C {lab_pin.sym} -1420 200 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1380 230 0 1 {name=l7 sig_type=std_logic lab=vss}
T {as the threshold's PNP} -1360 250 0 0 0.2 0.2 {}
T {----------------------------------------
OTA
----------------------------------------} -1060 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 0 0 0 {name=Mtb l=4u w=3u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.51p ps=6.72u pd=5.04u}
C {lab_pin.sym} -980 -30 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -980 30 0 1 {name=l9 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -1020 0 0 0 {name=l10 sig_type=std_logic lab=vbp_ref}
C {lab_pin.sym} -980 0 0 1 {name=l11 sig_type=std_logic lab=vdd}
T {6 reference fingers, 53 nA} -960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 200 0 0 {name=Mtd l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -980 170 0 1 {name=l12 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -980 230 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1020 200 0 0 {name=l14 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -980 200 0 1 {name=l15 sig_type=std_logic lab=vss}
T {tail diode} -960 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 200 0 0 {name=Mtail l=4u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=0.68p ps=8.04u pd=5.36u}
C {lab_pin.sym} -780 170 0 1 {name=l16 sig_type=std_logic lab=tail}
C {lab_pin.sym} -780 230 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} -820 200 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -780 200 0 1 {name=l19 sig_type=std_logic lab=vss}
T {0.31 uA, slews Cm at 1.2 V/us} -760 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 0 0 0 {name=Minx l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} -780 -30 0 1 {name=l20 sig_type=std_logic lab=diode}
C {lab_pin.sym} -780 30 0 1 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} -820 0 0 0 {name=l22 sig_type=std_logic lab=x}
C {lab_pin.sym} -780 0 0 1 {name=l23 sig_type=std_logic lab=vss}
T {weak inversion, x on the mirror side} -760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 0 0 0 {name=Mine l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} -580 -30 0 1 {name=l24 sig_type=std_logic lab=vbp_c}
C {lab_pin.sym} -580 30 0 1 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} -620 0 0 0 {name=l26 sig_type=std_logic lab=emitter}
C {lab_pin.sym} -580 0 0 1 {name=l27 sig_type=std_logic lab=vss}
T {as Minx} -560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -160 0 0 {name=Mla l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} -780 -190 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -780 -130 0 1 {name=l29 sig_type=std_logic lab=diode}
C {lab_pin.sym} -820 -160 0 0 {name=l30 sig_type=std_logic lab=diode}
C {lab_pin.sym} -780 -160 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {mirror load, 2/7 of Mc's W/L} -760 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -160 0 0 {name=Mlb l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} -580 -190 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 -130 0 1 {name=l33 sig_type=std_logic lab=vbp_c}
C {lab_pin.sym} -620 -160 0 0 {name=l34 sig_type=std_logic lab=diode}
C {lab_pin.sym} -580 -160 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {as Mla} -560 -120 0 0 0.2 0.2 {}
T {----------------------------------------
CTAT current and compensation
----------------------------------------} -360 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 0 0 0 {name=Mc l=2u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.38p ad=2.38p ps=14.68u pd=14.68u}
C {lab_pin.sym} -280 -30 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 30 0 1 {name=l37 sig_type=std_logic lab=x}
C {lab_pin.sym} -320 0 0 0 {name=l38 sig_type=std_logic lab=vbp_c}
C {lab_pin.sym} -280 0 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {0.28 uA into R_2, 0.3 V of headroom at slow} -260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 0 0 0 {name=Cm model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 -30 0 0 {name=l40 sig_type=std_logic lab=vbp_c}
C {lab_pin.sym} -100 30 0 0 {name=l41 sig_type=std_logic lab=zc}
T {0.25 pF Miller cap, over 70 deg at every corner;
the tail slews it at 1.2 V/us} -160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 200 0 0 {name=Rz w=0.5e-6 l=700e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 170 0 0 {name=l42 sig_type=std_logic lab=zc}
C {lab_pin.sym} -100 230 0 0 {name=l43 sig_type=std_logic lab=x}
T {360 kOhm, moves the right-half-plane zero of Cm into the left half} -160 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=R1 w=0.5e-6 l=1175e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -30 0 0 {name=l44 sig_type=std_logic lab=x}
C {lab_pin.sym} 100 30 0 0 {name=l45 sig_type=std_logic lab=r1}
T {R_2, four units of 611 kOhm; their length sets the CTAT share.
Four long units in place of twenty short ones cut the
thermal nodes of the rppd model, and so the transient's cost} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 200 0 0 {name=R2 w=0.5e-6 l=1175e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 170 0 0 {name=l46 sig_type=std_logic lab=r1}
C {lab_pin.sym} 100 230 0 0 {name=l47 sig_type=std_logic lab=r2}
C {sg13g2_pr/rppd.sym} 100 400 0 0 {name=R3 w=0.5e-6 l=1175e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 370 0 0 {name=l48 sig_type=std_logic lab=r2}
C {lab_pin.sym} 100 430 0 0 {name=l49 sig_type=std_logic lab=r3}
C {sg13g2_pr/rppd.sym} 100 600 0 0 {name=R4 w=0.5e-6 l=1175e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 570 0 0 {name=l50 sig_type=std_logic lab=r3}
C {lab_pin.sym} 100 630 0 0 {name=l51 sig_type=std_logic lab=vss}
T {----------------------------------------
Sum and DAC line
----------------------------------------} 740 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=Mc2 l=2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 820 -30 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 30 0 1 {name=l53 sig_type=std_logic lab=sumc}
C {lab_pin.sym} 780 0 0 0 {name=l54 sig_type=std_logic lab=vbp_c}
C {lab_pin.sym} 820 0 0 1 {name=l55 sig_type=std_logic lab=vdd}
T {3/7 of Mc, CTAT share 0.12 uA} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=Mp l=4u w=5.5u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=10.08u pd=10.08u}
C {lab_pin.sym} 1020 -30 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 30 0 1 {name=l57 sig_type=std_logic lab=sumc}
C {lab_pin.sym} 980 0 0 0 {name=l58 sig_type=std_logic lab=vbp_ref}
C {lab_pin.sym} 1020 0 0 1 {name=l59 sig_type=std_logic lab=vdd}
T {11 reference fingers, PTAT share 0.1 uA} 1040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=Mks l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 820 170 0 1 {name=l60 sig_type=std_logic lab=sumc}
C {lab_pin.sym} 820 230 0 1 {name=l61 sig_type=std_logic lab=sum}
C {lab_pin.sym} 780 200 0 0 {name=l62 sig_type=std_logic lab=sumc}
C {lab_pin.sym} 820 200 0 1 {name=l63 sig_type=std_logic lab=vss}
T {cascode diode, holds Mnd's drain at Msum's} 840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=Msum l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 820 370 0 1 {name=l64 sig_type=std_logic lab=sum}
C {lab_pin.sym} 820 430 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 400 0 0 {name=l66 sig_type=std_logic lab=sum}
C {lab_pin.sym} 820 400 0 1 {name=l67 sig_type=std_logic lab=vss}
T {sum diode, moderate inversion} 840 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=Mnd l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1020 370 0 1 {name=l68 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1020 430 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 400 0 0 {name=l70 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1020 400 0 1 {name=l71 sig_type=std_logic lab=vss}
T {as Msum} 1040 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=Mkd l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1020 170 0 1 {name=l72 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 1020 230 0 1 {name=l73 sig_type=std_logic lab=nd}
C {lab_pin.sym} 980 200 0 0 {name=l74 sig_type=std_logic lab=sumc}
C {lab_pin.sym} 1020 200 0 1 {name=l75 sig_type=std_logic lab=vss}
T {as Mks} 1040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Mdac l=4u w=13u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.38p ad=2.21p ps=23.52u pd=21.84u}
C {lab_pin.sym} 1220 -30 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l77 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 1180 0 0 0 {name=l78 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 1220 0 0 1 {name=l79 sig_type=std_logic lab=vdd}
T {26 fingers of the DAC unit, 8.8 nA each at tt} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=Mpull l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1420 -30 0 1 {name=l80 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 1420 30 0 1 {name=l81 sig_type=std_logic lab=pull_d}
C {lab_pin.sym} 1380 0 0 0 {name=l82 sig_type=std_logic lab=started}
C {lab_pin.sym} 1420 0 0 1 {name=l83 sig_type=std_logic lab=vdd}
T {pulls vbp_dac down while the reference starts,
so the line settles from below, where Mdac is strong} 1440 40 0 0 0.2 0.2 {}
C {ipin.sym} -1600 -200 0 0 {name=p_pd lab=pd}
T {----------------------------------------
Power-down
----------------------------------------} 1500 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=Mpd_p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1620 -30 0 1 {name=l9001 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 30 0 1 {name=l9002 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 1580 0 0 0 {name=l9003 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1620 0 0 1 {name=l9004 sig_type=std_logic lab=vdd}
T {local inverse of pd, minimum size} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=Mpd_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1620 170 0 1 {name=l9005 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 1620 230 0 1 {name=l9006 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 200 0 0 {name=l9007 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1620 200 0 1 {name=l9008 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 0 0 0 {name=Mc_off l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1970 -30 0 1 {name=l9009 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1970 30 0 1 {name=l9010 sig_type=std_logic lab=vbp_c}
C {lab_pin.sym} 1930 0 0 0 {name=l9011 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 1970 0 0 1 {name=l9012 sig_type=std_logic lab=vdd}
T {pulls vbp_c to vdd in sleep, since the OTA
has no tail there and Mc would feed R_2} 1990 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2650 0 0 0 {name=Mdac_off l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2670 -30 0 1 {name=l9023 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2670 30 0 1 {name=l9024 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 2630 0 0 0 {name=l9025 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 2670 0 0 1 {name=l9026 sig_type=std_logic lab=vdd}
T {pulls vbp_dac to vdd in sleep; the line
carries no current there, so minimum size} 2690 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 200 0 0 {name=Mpull_on l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3720 170 0 1 {name=l9049 sig_type=std_logic lab=pull_d}
C {lab_pin.sym} 3720 230 0 1 {name=l9050 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3680 200 0 0 {name=l9051 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 3720 200 0 1 {name=l9052 sig_type=std_logic lab=vss}
T {Mpull acts only while awake, at power-up and on
every wake, and never against Mdac_off in sleep} 3740 240 0 0 0.2 0.2 {}
