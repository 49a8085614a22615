v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================================
mulref_ref.sch  -  beta-multiplier reference with start-up
========================================================================} -1700 -520 0 0 0.3 0.3 {}
T {----------------------------------------
PMOS mirror
----------------------------------------} -60 -200 0 0 0.25 0.25 {}
T {----------------------------------------
NMOS pair and cascodes
----------------------------------------} -1660 300 0 0 0.25 0.25 {}
T {----------------------------------------
Start-up
----------------------------------------} 840 -200 0 0 0.25 0.25 {}
T {----------------------------------------
Degeneration
----------------------------------------} 800 560 0 0 0.25 0.25 {}
C {iopin.sym} -1600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1600 -360 0 0 {name=p2 lab=vss}
C {opin.sym} -1600 -320 0 1 {name=p3 lab=vbp_ref}
C {opin.sym} -1600 -280 0 1 {name=p4 lab=started}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mdiode l=4u w=28u ng=56 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.47p ad=5.32p ps=50.88u pd=49.28u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=vbp_ref}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vbp_ref}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {56 DAC units of 0.5u/4u, one per finger,
so a DAC unit carries 1/56 of this branch} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=Mmirror l=4u w=28u ng=56 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.47p ad=5.32p ps=50.88u pd=49.28u}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l6 sig_type=std_logic lab=mid}
C {lab_pin.sym} 380 0 0 0 {name=l7 sig_type=std_logic lab=vbp_ref}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {same as Mdiode} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=Mshield l=1u w=112u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=23.38p ad=21.28p ps=132.7u pd=118.1u}
C {lab_pin.sym} 420 170 0 1 {name=l9 sig_type=std_logic lab=mid}
C {lab_pin.sym} 420 230 0 1 {name=l10 sig_type=std_logic lab=na}
C {lab_pin.sym} 380 200 0 0 {name=l11 sig_type=std_logic lab=vbp_ref}
C {lab_pin.sym} 420 200 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {self-cascode at 16x the W/L of Mmirror,
holds its drain about 70 mV below vdd at any supply} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=Mcasa l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 370 0 1 {name=l13 sig_type=std_logic lab=na}
C {lab_pin.sym} 420 430 0 1 {name=l14 sig_type=std_logic lab=ga}
C {lab_pin.sym} 380 400 0 0 {name=l15 sig_type=std_logic lab=na}
C {lab_pin.sym} 420 400 0 1 {name=l16 sig_type=std_logic lab=vss}
T {narrow, lifts na so that the Mwide drains
stay 0.2 V above ns at ff, 85 C} 440 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=Mcasb l=4u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 20 370 0 1 {name=l17 sig_type=std_logic lab=vbp_ref}
C {lab_pin.sym} 20 430 0 1 {name=l18 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 400 0 0 {name=l19 sig_type=std_logic lab=na}
C {lab_pin.sym} 20 400 0 1 {name=l20 sig_type=std_logic lab=vss}
T {keeps vdd off the Mwide drains} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=Mnarrow l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 420 570 0 1 {name=l21 sig_type=std_logic lab=ga}
C {lab_pin.sym} 420 630 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 600 0 0 {name=l23 sig_type=std_logic lab=ga}
C {lab_pin.sym} 420 600 0 1 {name=l24 sig_type=std_logic lab=vss}
T {K = 1, gm/Id 26 /V at tt,
weak to moderate inversion} 440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1600 600 0 0 {name=Mwide0 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} -1580 570 0 1 {name=l25 sig_type=std_logic lab=nb}
C {lab_pin.sym} -1580 630 0 1 {name=l26 sig_type=std_logic lab=ns}
C {lab_pin.sym} -1620 600 0 0 {name=l27 sig_type=std_logic lab=ga}
C {lab_pin.sym} -1580 600 0 1 {name=l28 sig_type=std_logic lab=vss}
T {K = 8 as eight copies of Mnarrow} -1560 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 600 0 0 {name=Mwide1 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} -1380 570 0 1 {name=l29 sig_type=std_logic lab=nb}
C {lab_pin.sym} -1380 630 0 1 {name=l30 sig_type=std_logic lab=ns}
C {lab_pin.sym} -1420 600 0 0 {name=l31 sig_type=std_logic lab=ga}
C {lab_pin.sym} -1380 600 0 1 {name=l32 sig_type=std_logic lab=vss}
T {as Mwide0} -1360 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 600 0 0 {name=Mwide2 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} -1180 570 0 1 {name=l33 sig_type=std_logic lab=nb}
C {lab_pin.sym} -1180 630 0 1 {name=l34 sig_type=std_logic lab=ns}
C {lab_pin.sym} -1220 600 0 0 {name=l35 sig_type=std_logic lab=ga}
C {lab_pin.sym} -1180 600 0 1 {name=l36 sig_type=std_logic lab=vss}
T {as Mwide0} -1160 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 600 0 0 {name=Mwide3 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} -980 570 0 1 {name=l37 sig_type=std_logic lab=nb}
C {lab_pin.sym} -980 630 0 1 {name=l38 sig_type=std_logic lab=ns}
C {lab_pin.sym} -1020 600 0 0 {name=l39 sig_type=std_logic lab=ga}
C {lab_pin.sym} -980 600 0 1 {name=l40 sig_type=std_logic lab=vss}
T {as Mwide0} -960 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 600 0 0 {name=Mwide4 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} -780 570 0 1 {name=l41 sig_type=std_logic lab=nb}
C {lab_pin.sym} -780 630 0 1 {name=l42 sig_type=std_logic lab=ns}
C {lab_pin.sym} -820 600 0 0 {name=l43 sig_type=std_logic lab=ga}
C {lab_pin.sym} -780 600 0 1 {name=l44 sig_type=std_logic lab=vss}
T {as Mwide0} -760 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 600 0 0 {name=Mwide5 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} -580 570 0 1 {name=l45 sig_type=std_logic lab=nb}
C {lab_pin.sym} -580 630 0 1 {name=l46 sig_type=std_logic lab=ns}
C {lab_pin.sym} -620 600 0 0 {name=l47 sig_type=std_logic lab=ga}
C {lab_pin.sym} -580 600 0 1 {name=l48 sig_type=std_logic lab=vss}
T {as Mwide0} -560 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 600 0 0 {name=Mwide6 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} -380 570 0 1 {name=l49 sig_type=std_logic lab=nb}
C {lab_pin.sym} -380 630 0 1 {name=l50 sig_type=std_logic lab=ns}
C {lab_pin.sym} -420 600 0 0 {name=l51 sig_type=std_logic lab=ga}
C {lab_pin.sym} -380 600 0 1 {name=l52 sig_type=std_logic lab=vss}
T {as Mwide0} -360 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 600 0 0 {name=Mwide7 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} -180 570 0 1 {name=l53 sig_type=std_logic lab=nb}
C {lab_pin.sym} -180 630 0 1 {name=l54 sig_type=std_logic lab=ns}
C {lab_pin.sym} -220 600 0 0 {name=l55 sig_type=std_logic lab=ga}
C {lab_pin.sym} -180 600 0 1 {name=l56 sig_type=std_logic lab=vss}
T {as Mwide0} -160 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=Mkick l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 920 -30 0 1 {name=l57 sig_type=std_logic lab=kick_s}
C {lab_pin.sym} 920 30 0 1 {name=l58 sig_type=std_logic lab=na}
C {lab_pin.sym} 880 0 0 0 {name=l59 sig_type=std_logic lab=started}
C {lab_pin.sym} 920 0 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {feeds na while started is low} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 0 0 0 {name=Mpull l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1270 -30 0 1 {name=l61 sig_type=std_logic lab=vbp_ref}
C {lab_pin.sym} 1270 30 0 1 {name=l62 sig_type=std_logic lab=pull_d}
C {lab_pin.sym} 1230 0 0 0 {name=l63 sig_type=std_logic lab=started}
C {lab_pin.sym} 1270 0 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {pulls vbp_ref down while started is low} 1290 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=Msense l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1620 -30 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 30 0 1 {name=l66 sig_type=std_logic lab=started}
C {lab_pin.sym} 1580 0 0 0 {name=l67 sig_type=std_logic lab=vbp_ref}
C {lab_pin.sym} 1620 0 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {charges started to vdd once the loop runs,
then carries no current} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 700 0 0 {name=Rdeg0 w=0.5e-6 l=41.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 670 0 1 {name=l69 sig_type=std_logic lab=ns}
C {lab_pin.sym} 800 730 0 1 {name=l70 sig_type=std_logic lab=r1}
C {sg13g2_pr/rppd.sym} 1050 700 0 0 {name=Rdeg1 w=0.5e-6 l=41.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 670 0 1 {name=l71 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1050 730 0 1 {name=l72 sig_type=std_logic lab=r2}
C {sg13g2_pr/rppd.sym} 1300 700 0 0 {name=Rdeg2 w=0.5e-6 l=41.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 670 0 1 {name=l73 sig_type=std_logic lab=r2}
C {lab_pin.sym} 1300 730 0 1 {name=l74 sig_type=std_logic lab=r3}
C {sg13g2_pr/rppd.sym} 1550 700 0 0 {name=Rdeg3 w=0.5e-6 l=41.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1550 670 0 1 {name=l75 sig_type=std_logic lab=r3}
C {lab_pin.sym} 1550 730 0 1 {name=l76 sig_type=std_logic lab=r4}
C {sg13g2_pr/rppd.sym} 1800 700 0 0 {name=Rdeg4 w=0.5e-6 l=41.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 670 0 1 {name=l77 sig_type=std_logic lab=r4}
C {lab_pin.sym} 1800 730 0 1 {name=l78 sig_type=std_logic lab=r5}
C {sg13g2_pr/rppd.sym} 2050 700 0 0 {name=Rdeg5 w=0.5e-6 l=41.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2050 670 0 1 {name=l79 sig_type=std_logic lab=r5}
C {lab_pin.sym} 2050 730 0 1 {name=l80 sig_type=std_logic lab=vss}
T {128 kOhm in six segments,
0.5 uA per branch at tt} 800 800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 250 0 0 {name=Chold model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 220 0 1 {name=l81 sig_type=std_logic lab=started}
C {lab_pin.sym} 1600 280 0 1 {name=l82 sig_type=std_logic lab=vss}
T {24 fF holds started low while vdd ramps,
small so that Msense lifts started as soon as the loop runs} 1640 290 0 0 0.2 0.2 {}
C {ipin.sym} -1600 -240 0 0 {name=p_pd lab=pd}
T {----------------------------------------
Power-down
----------------------------------------} 2100 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=Mpd_p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2220 -30 0 1 {name=l9001 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 30 0 1 {name=l9002 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 2180 0 0 0 {name=l9003 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2220 0 0 1 {name=l9004 sig_type=std_logic lab=vdd}
T {local inverse of pd, minimum size} 2240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=Mpd_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2220 170 0 1 {name=l9005 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 2220 230 0 1 {name=l9006 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 200 0 0 {name=l9007 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2220 200 0 1 {name=l9008 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 0 0 0 {name=Mkick_on l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2570 -30 0 1 {name=l9009 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2570 30 0 1 {name=l9010 sig_type=std_logic lab=kick_s}
C {lab_pin.sym} 2530 0 0 0 {name=l9011 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2570 0 0 1 {name=l9012 sig_type=std_logic lab=vdd}
T {PMOS in series with Mkick, off in sleep;
short, so that it adds nothing to the kick} 2590 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 200 0 0 {name=Mpull_on l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2570 170 0 1 {name=l9013 sig_type=std_logic lab=pull_d}
C {lab_pin.sym} 2570 230 0 1 {name=l9014 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2530 200 0 0 {name=l9015 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 2570 200 0 1 {name=l9016 sig_type=std_logic lab=vss}
T {NMOS below Mpull, off in sleep, on from vdd
when awake since its source is on vss} 2590 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 0 0 0 {name=Mref_off l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2920 -30 0 1 {name=l9017 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 30 0 1 {name=l9018 sig_type=std_logic lab=vbp_ref}
C {lab_pin.sym} 2880 0 0 0 {name=l9019 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 2920 0 0 1 {name=l9020 sig_type=std_logic lab=vdd}
T {pulls vbp_ref to vdd in sleep; L 0.5u keeps
its leakage into the diode low when awake} 2940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 200 0 0 {name=Mna_off l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2920 170 0 1 {name=l9021 sig_type=std_logic lab=na}
C {lab_pin.sym} 2920 230 0 1 {name=l9022 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 200 0 0 {name=l9023 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2920 200 0 1 {name=l9024 sig_type=std_logic lab=vss}
T {holds na and the NMOS gates at vss in sleep} 2940 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3250 200 0 0 {name=Mga_off l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 3270 170 0 1 {name=l9025 sig_type=std_logic lab=ga}
C {lab_pin.sym} 3270 230 0 1 {name=l9026 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3230 200 0 0 {name=l9027 sig_type=std_logic lab=pd}
C {lab_pin.sym} 3270 200 0 1 {name=l9028 sig_type=std_logic lab=vss}
T {as Mna_off} 3290 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3250 0 0 0 {name=Mstart_clear l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 3270 -30 0 1 {name=l9029 sig_type=std_logic lab=started}
C {lab_pin.sym} 3270 30 0 1 {name=l9030 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3230 0 0 0 {name=l9031 sig_type=std_logic lab=pd}
C {lab_pin.sym} 3270 0 0 1 {name=l9032 sig_type=std_logic lab=vss}
T {empties Chold in sleep, so that the
start-up branch fires again on wake} 3290 40 0 0 0.2 0.2 {}
