* cells for stress_flatten.spice

.subckt top_cell supply a y body
xmid a local body mid_cell
XMN1 y local 0 body sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMP1 local a supply supply sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 m=1
.ends

.subckt mid_cell g n b
XM1 n g inner b sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM2 inner g GND 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 mult=1 m=1
XMHV n g GND GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1 mult=1 m=1
XR1 n inner GND sky130_fd_pr__res_xhigh_po_0p35 L=10 mult=1 m=1
.ends
