* TSPC divide-by-16 prescaler

.subckt athring_tspc_div16 clk pd out vdd vss
* ripple chain, each stage halves the clock
x1 clk pd d2 vdd vss athring_tspc_div2
x2 d2 pd d4 vdd vss athring_tspc_div2
x3 d4 pd d8 vdd vss athring_tspc_div2
x4 d8 pd d16 vdd vss athring_tspc_div2

* output NOR for the 10 fF route and one buf_2 input
* A stage held in power-down leaves d16 low, so pd forces the output low.
* Each series PMOS is twice the old inverter's for the same rise time.
xmp1 mid pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xmp2 out d16 mid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xmn1 out d16 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xmn2 out pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
.ends
