v {xschem version=3.4.7 file_version=1.2 generator="cobsizer render"}
G {}
K {}
V {}
S {}
E {}
T {BIAS} 0 -660 0 0 0.5 0.5 {}
T {KRUMMENACHER FEEDBACK} 1320 -1060 0 0 0.5 0.5 {}
T {CORE} 1480 -440 0 0 0.5 0.5 {}
N 210 -80 240 -80 {}
N 380 -80 410 -80 {}
N 280 -80 310 -80 {}
N 310 -80 340 -80 {}
N 240 -140 310 -140 {}
N 310 -140 310 -80 {}
N 240 -140 240 -110 {}
N 240 -380 240 -140 {}
N 100 -380 240 -380 {}
N 40 -380 100 -380 {}
N 350 -460 380 -460 {}
N 380 -430 380 -400 {}
N 380 -400 440 -400 {}
N 440 -460 440 -400 {}
N 420 -460 440 -460 {}
N 380 -400 380 -340 {}
N 380 -340 380 -200 {}
N 380 -200 380 -110 {}
N 380 -340 500 -340 {}
N 500 -340 500 -290 {}
N 500 -230 500 -200 {}
N 500 -200 600 -200 {}
N 600 -460 600 -200 {}
N 600 -200 760 -200 {}
N 760 -460 760 -200 {}
N 760 -460 800 -460 {}
N 640 -460 670 -460 {}
N 840 -460 870 -460 {}
N 840 -430 840 -260 {}
N 840 -260 840 -140 {}
N 840 -140 840 -110 {}
N 780 -140 840 -140 {}
N 780 -140 780 -80 {}
N 780 -80 800 -80 {}
N 840 -260 880 -260 {}
N 840 -80 870 -80 {}
N 1250 -960 1280 -960 {}
N 1520 -960 1550 -960 {}
N 1320 -960 1400 -960 {}
N 1400 -960 1480 -960 {}
N 1400 -960 1400 -900 {}
N 1400 -900 1520 -900 {}
N 1520 -930 1520 -900 {}
N 1520 -900 1520 -880 {}
N 1520 -880 1520 -850 {}
N 1600 -880 1630 -880 {}
N 1280 -930 1280 -890 {}
N 1280 -890 1280 -850 {}
N 1280 -820 1310 -820 {}
N 1490 -820 1520 -820 {}
N 1280 -790 1280 -760 {}
N 1280 -760 1400 -760 {}
N 1520 -790 1520 -760 {}
N 1400 -760 1520 -760 {}
N 1400 -760 1400 -690 {}
N 1400 -660 1430 -660 {}
N 1230 -660 1260 -660 {}
N 1300 -660 1330 -660 {}
N 1330 -660 1360 -660 {}
N 1260 -710 1260 -690 {}
N 1260 -710 1330 -710 {}
N 1330 -710 1330 -660 {}
N 1220 -710 1260 -710 {}
N 1100 -890 1280 -890 {}
N 1100 -890 1100 -570 {}
N 1100 -570 1100 -220 {}
N 1100 -570 1400 -570 {}
N 1400 -570 1400 -540 {}
N 1400 -480 1400 -460 {}
N 1400 -460 1740 -460 {}
N 1560 -820 1740 -820 {}
N 1740 -820 1740 -460 {}
N 1740 -460 1740 -150 {}
N 1620 -380 1650 -380 {}
N 1620 -350 1620 -300 {}
N 1620 -300 1620 -250 {}
N 1440 -300 1440 -250 {}
N 1440 -300 1520 -300 {}
N 1520 -300 1620 -300 {}
N 1620 -220 1650 -220 {}
N 1620 -190 1620 -150 {}
N 1620 -150 1620 -110 {}
N 1620 -150 1740 -150 {}
N 1740 -150 1800 -150 {}
N 1620 -80 1650 -80 {}
N 1440 -220 1470 -220 {}
N 1100 -220 1400 -220 {}
N 1060 -220 1100 -220 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -220 0 0 {name=M1 L=0.35 W=12.75 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -380 0 0 {name=M2 L=3 W=16.2 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 -220 0 0 {name=M3 L=0.5 W=8 nf=2 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -80 0 0 {name=M4 L=8 W=3 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -510 0 0 {name=Cf W=2.086 L=2.086 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 -80 0 1 {name=M5 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 360 -80 0 0 {name=M6 L=8 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -460 0 1 {name=M7 L=3 W=1.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 820 -460 0 0 {name=M8 L=6 W=1.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 820 -80 0 0 {name=M9 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -820 0 0 {name=M10a L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -820 0 1 {name=M11a L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -960 0 1 {name=M12 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -880 0 0 {name=M13 L=5 W=30 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -960 0 0 {name=M14 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -660 0 1 {name=M15 L=4 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -660 0 0 {name=M16 L=4 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 -260 0 0 {name=R17 L=50 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 620 -460 0 0 {name=M18 L=15 W=15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -820 0 0 {name=M10b L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -850 0 1 {name=l60 lab=in}
C {lab_pin.sym} 1880 -820 0 0 {name=l61 lab=vref}
C {lab_pin.sym} 1920 -790 0 1 {name=l62 lab=ks}
C {lab_pin.sym} 1920 -820 0 1 {name=l63 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2060 -820 0 0 {name=M11b L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 -850 0 1 {name=l64 lab=kg}
C {lab_pin.sym} 2040 -820 0 0 {name=l65 lab=out}
C {lab_pin.sym} 2080 -790 0 1 {name=l66 lab=ks}
C {lab_pin.sym} 2080 -820 0 1 {name=l67 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2220 -820 0 0 {name=MD1 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2240 -850 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 2200 -820 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 2240 -790 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 2240 -820 0 1 {name=l71 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2380 -820 0 0 {name=MD2 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2400 -850 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 2360 -820 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 2400 -790 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 2400 -820 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 240 -50 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 380 -50 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 210 -80 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 410 -80 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 380 -490 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 350 -460 0 0 {name=l12 lab=vdd}
C {lab_wire.sym} 380 -200 0 0 {name=l13 lab=pdiode}
C {lab_pin.sym} 480 -260 0 0 {name=l14 lab=vdd}
C {lab_wire.sym} 500 -200 0 0 {name=l16 lab=pbias}
C {lab_pin.sym} 640 -490 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 640 -430 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 670 -460 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 840 -490 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 870 -460 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 880 -260 0 1 {name=l22 lab=vref}
C {lab_pin.sym} 840 -50 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 870 -80 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1280 -990 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1520 -990 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1250 -960 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1550 -960 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 1600 -910 0 1 {name=l29 lab=kg}
C {lab_pin.sym} 1600 -850 0 1 {name=l30 lab=kg}
C {lab_pin.sym} 1630 -880 0 1 {name=l31 lab=kg}
C {lab_wire.sym} 1520 -900 0 0 {name=l32 lab=kg}
C {lab_pin.sym} 1240 -820 0 0 {name=l33 lab=vref}
C {lab_pin.sym} 1310 -820 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1490 -820 0 0 {name=l35 lab=vss}
C {lab_wire.sym} 1400 -760 0 0 {name=l36 lab=ks}
C {lab_pin.sym} 1400 -630 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1260 -630 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1430 -660 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1230 -660 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 1620 -410 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1580 -380 0 0 {name=l42 lab=pbias}
C {lab_pin.sym} 1650 -380 0 1 {name=l43 lab=vdd}
C {lab_wire.sym} 1520 -300 0 0 {name=l44 lab=fold}
C {lab_pin.sym} 1580 -220 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1650 -220 0 1 {name=l46 lab=fold}
C {lab_pin.sym} 1580 -80 0 0 {name=l47 lab=ibias}
C {lab_pin.sym} 1620 -50 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1650 -80 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1440 -190 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1470 -220 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1560 -880 0 0 {name=l52 lab=vdd}
C {ipin.sym} 1060 -220 0 0 {name=p1 lab=in}
C {opin.sym} 1800 -150 0 0 {name=p2 lab=out}
C {iopin.sym} 0 -560 0 0 {name=p3 lab=vdd}
C {iopin.sym} 0 -520 0 0 {name=p4 lab=vss}
C {ipin.sym} 1220 -710 0 0 {name=p5 lab=ikrum}
C {ipin.sym} 40 -380 0 0 {name=p6 lab=ibias}
