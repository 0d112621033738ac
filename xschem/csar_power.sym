v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -150 -340 150 -340 {}
L 4 -150 340 150 340 {}
L 4 -150 -340 -150 340 {}
L 4 150 -340 150 340 {}
B 5 -172.5 -322.5 -167.5 -317.5 {name=VDDD dir=inout}
L 7 -170 -320 -150 -320 {}
T {VDDD} -145 -324 0 0 0.2 0.2 {}
B 5 -172.5 -302.5 -167.5 -297.5 {name=VSS dir=inout}
L 7 -170 -300 -150 -300 {}
T {VSS} -145 -304 0 0 0.2 0.2 {}
B 5 -172.5 -282.5 -167.5 -277.5 {name=EN dir=in}
L 7 -170 -280 -150 -280 {}
T {EN} -145 -284 0 0 0.2 0.2 {}
B 5 -172.5 -262.5 -167.5 -257.5 {name=CLK dir=in}
L 7 -170 -260 -150 -260 {}
T {CLK} -145 -264 0 0 0.2 0.2 {}
B 5 -172.5 -242.5 -167.5 -237.5 {name=VDDL dir=inout}
L 7 -170 -240 -150 -240 {}
T {VDDL} -145 -244 0 0 0.2 0.2 {}
B 5 167.5 -322.5 172.5 -317.5 {name=RSTN dir=out}
L 7 150 -320 170 -320 {}
T {RSTN} 145 -324 0 1 0.2 0.2 {}
B 5 -172.5 -222.5 -167.5 -217.5 {name=SAMPLE_L dir=in}
L 7 -170 -220 -150 -220 {}
T {SAMPLE_L} -145 -224 0 0 0.2 0.2 {}
B 5 -172.5 -202.5 -167.5 -197.5 {name=CONV_L dir=in}
L 7 -170 -200 -150 -200 {}
T {CONV_L} -145 -204 0 0 0.2 0.2 {}
B 5 -172.5 -182.5 -167.5 -177.5 {name=RST_L dir=in}
L 7 -170 -180 -150 -180 {}
T {RST_L} -145 -184 0 0 0.2 0.2 {}
B 5 -172.5 157.5 -167.5 162.5 {name=DOUT_L7 dir=in}
L 7 -170 160 -150 160 {}
T {DOUT_L7} -145 156 0 0 0.2 0.2 {}
B 5 -172.5 177.5 -167.5 182.5 {name=DOUT_L6 dir=in}
L 7 -170 180 -150 180 {}
T {DOUT_L6} -145 176 0 0 0.2 0.2 {}
B 5 -172.5 197.5 -167.5 202.5 {name=DOUT_L5 dir=in}
L 7 -170 200 -150 200 {}
T {DOUT_L5} -145 196 0 0 0.2 0.2 {}
B 5 -172.5 217.5 -167.5 222.5 {name=DOUT_L4 dir=in}
L 7 -170 220 -150 220 {}
T {DOUT_L4} -145 216 0 0 0.2 0.2 {}
B 5 -172.5 237.5 -167.5 242.5 {name=DOUT_L3 dir=in}
L 7 -170 240 -150 240 {}
T {DOUT_L3} -145 236 0 0 0.2 0.2 {}
B 5 -172.5 257.5 -167.5 262.5 {name=DOUT_L2 dir=in}
L 7 -170 260 -150 260 {}
T {DOUT_L2} -145 256 0 0 0.2 0.2 {}
B 5 -172.5 277.5 -167.5 282.5 {name=DOUT_L1 dir=in}
L 7 -170 280 -150 280 {}
T {DOUT_L1} -145 276 0 0 0.2 0.2 {}
B 5 -172.5 297.5 -167.5 302.5 {name=DOUT_L0 dir=in}
L 7 -170 300 -150 300 {}
T {DOUT_L0} -145 296 0 0 0.2 0.2 {}
B 5 -172.5 317.5 -167.5 322.5 {name=DRDY_L dir=in}
L 7 -170 320 -150 320 {}
T {DRDY_L} -145 316 0 0 0.2 0.2 {}
B 5 167.5 -302.5 172.5 -297.5 {name=SAMPLE dir=out}
L 7 150 -300 170 -300 {}
T {SAMPLE} 145 -304 0 1 0.2 0.2 {}
B 5 167.5 -282.5 172.5 -277.5 {name=CONV dir=out}
L 7 150 -280 170 -280 {}
T {CONV} 145 -284 0 1 0.2 0.2 {}
B 5 167.5 -262.5 172.5 -257.5 {name=RST dir=out}
L 7 150 -260 170 -260 {}
T {RST} 145 -264 0 1 0.2 0.2 {}
B 5 167.5 77.5 172.5 82.5 {name=DOUT7 dir=out}
L 7 150 80 170 80 {}
T {DOUT7} 145 76 0 1 0.2 0.2 {}
B 5 167.5 97.5 172.5 102.5 {name=DOUT6 dir=out}
L 7 150 100 170 100 {}
T {DOUT6} 145 96 0 1 0.2 0.2 {}
B 5 167.5 117.5 172.5 122.5 {name=DOUT5 dir=out}
L 7 150 120 170 120 {}
T {DOUT5} 145 116 0 1 0.2 0.2 {}
B 5 167.5 137.5 172.5 142.5 {name=DOUT4 dir=out}
L 7 150 140 170 140 {}
T {DOUT4} 145 136 0 1 0.2 0.2 {}
B 5 167.5 157.5 172.5 162.5 {name=DOUT3 dir=out}
L 7 150 160 170 160 {}
T {DOUT3} 145 156 0 1 0.2 0.2 {}
B 5 167.5 177.5 172.5 182.5 {name=DOUT2 dir=out}
L 7 150 180 170 180 {}
T {DOUT2} 145 176 0 1 0.2 0.2 {}
B 5 167.5 197.5 172.5 202.5 {name=DOUT1 dir=out}
L 7 150 200 170 200 {}
T {DOUT1} 145 196 0 1 0.2 0.2 {}
B 5 167.5 217.5 172.5 222.5 {name=DOUT0 dir=out}
L 7 150 220 170 220 {}
T {DOUT0} 145 216 0 1 0.2 0.2 {}
B 5 167.5 237.5 172.5 242.5 {name=DRDY dir=out}
L 7 150 240 170 240 {}
T {DRDY} 145 236 0 1 0.2 0.2 {}
T {@symname} -40 -360 0 0 0.3 0.3 {}
T {@name} 130 -360 0 0 0.2 0.2 {}
