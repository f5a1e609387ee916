v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [abs_sym_path fujrel_top.spice])"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 -120 100 120 100 {}
L 4 -120 -100 -120 100 {}
L 4 120 -100 120 100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
L 4 -140 60 -120 60 {}
L 4 -140 80 -120 80 {}
L 4 120 -20 140 -20 {}
L 4 120 20 140 20 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -142.5 -82.5 -137.5 -77.5 {name=VREF dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=FORCE dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=TEST_EN dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=TRIM4 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=TRIM3 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=TRIM2 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=TRIM1 dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=TRIM0 dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=NRST dir=out}
B 5 137.5 17.5 142.5 22.5 {name=TOUT dir=out}
T {VDD} 4 -96 0 0 0.2 0.2 {}
T {VSS} 4 80 0 0 0.2 0.2 {}
T {VREF} -115 -87 0 0 0.2 0.2 {}
T {FORCE} -115 -67 0 0 0.2 0.2 {}
T {TEST_EN} -115 -27 0 0 0.2 0.2 {}
T {TRIM4} -115 -7 0 0 0.2 0.2 {}
T {TRIM3} -115 13 0 0 0.2 0.2 {}
T {TRIM2} -115 33 0 0 0.2 0.2 {}
T {TRIM1} -115 53 0 0 0.2 0.2 {}
T {TRIM0} -115 73 0 0 0.2 0.2 {}
T {NRST} 115 -27 0 1 0.2 0.2 {}
T {TOUT} 115 13 0 1 0.2 0.2 {}
T {@symname} -40 -30 0 0 0.3 0.3 {}
T {@name} 125 -120 0 0 0.2 0.2 {}
