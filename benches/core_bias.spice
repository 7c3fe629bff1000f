* bias lines for the ring core's regulator, from bench currents into diodes
* sized as the bias mirror's reference devices
ibias_p vbp 0 20u
xbias_p vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
ibias_n vdd vbn 20u
xbias_n vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
