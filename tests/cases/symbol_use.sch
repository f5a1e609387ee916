v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {fujrel_top.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 0 -120 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 120 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -140 -80 0 0 {name=l3 lab=vref}
C {lab_pin.sym} -140 -60 0 0 {name=l4 lab=force}
C {lab_pin.sym} -140 -20 0 0 {name=l5 lab=test_en}
C {lab_pin.sym} -140 0 0 0 {name=l6 lab=trim4}
C {lab_pin.sym} -140 20 0 0 {name=l7 lab=trim3}
C {lab_pin.sym} -140 40 0 0 {name=l8 lab=trim2}
C {lab_pin.sym} -140 60 0 0 {name=l9 lab=trim1}
C {lab_pin.sym} -140 80 0 0 {name=l10 lab=trim0}
C {lab_pin.sym} 140 -20 0 1 {name=l11 lab=nrst}
C {lab_pin.sym} 140 20 0 1 {name=l12 lab=tout}
