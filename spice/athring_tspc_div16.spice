* TSPC divide-by-16 prescaler

.subckt athring_tspc_div16 clk out vdd vss
* ripple chain, each stage halves the clock
x1 clk d2 vdd vss athring_tspc_div2
x2 d2 d4 vdd vss athring_tspc_div2
x3 d4 d8 vdd vss athring_tspc_div2
x4 d8 d16 vdd vss athring_tspc_div2

* output inverter for the 10 fF route and one buf_2 input
xmp out d16 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xmn out d16 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
.ends
