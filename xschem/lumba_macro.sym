v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
L 4 -40 -140 -40 -120 {}
L 4 40 -140 40 -120 {}
L 4 0 120 0 140 {}
L 4 -120 -60 -100 -60 {}
L 4 100 -60 120 -60 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 100 40 120 40 {}
B 5 -42.5 -142.5 -37.5 -137.5 {name=VDDA dir=inout}
B 5 37.5 -142.5 42.5 -137.5 {name=VDDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSSA dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VIN dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=VOUT dir=out}
B 5 -122.5 -2.5 -117.5 2.5 {name=PD dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=LP dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=CLK dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=RST_N dir=in}
B 5 117.5 37.5 122.5 42.5 {name=READY dir=out}
T {VDDA} -40 -115 0 0 0.2 0.2 {hcenter=true}
T {VDDD} 40 -115 0 0 0.2 0.2 {hcenter=true}
T {VSSA} 0 95 0 0 0.2 0.2 {hcenter=true}
T {VIN} -95 -67 0 0 0.2 0.2 {}
T {VOUT} 95 -67 0 1 0.2 0.2 {}
T {PD} -95 -7 0 0 0.2 0.2 {}
T {LP} -95 13 0 0 0.2 0.2 {}
T {CLK} -95 33 0 0 0.2 0.2 {}
T {RST_N} -95 53 0 0 0.2 0.2 {}
T {READY} 95 33 0 1 0.2 0.2 {}
T {lumba_macro} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -140 0 0 0.2 0.2 {}
