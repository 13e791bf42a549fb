* ota: fully differential folded cascode, pmos pair in its own n-well, gain-boosted cascodes, wide-swing bias from 1 uA at ibias
.subckt ota inp inn outp outn cmc ibias vdd vss
* bias
XBN ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 m=4
XBM vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 m=8
XBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 nf=1 m=1
XCNS vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 m=1
XCND vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 nf=1 m=1
XCPS vcp ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 m=2
XCPD vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=12 nf=1 m=1
* folding node references
XRNS rn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 m=2
XRND rn rn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 m=1
XRNF vdd rn refn vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 m=4
XRNT refn ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 m=4
XRPS rp ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 m=4
XRPD rp rp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=12 nf=1 m=4
XRPF vss rp refp refp sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 m=4
XRPT refp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 m=2
* input pair and tail
XTAIL s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 nf=1 m=18
XPA xa inp s s sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 m=16
XPB xb inn s s sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 m=16
* folding sinks, cascodes and top sources
XSA xa cmc vss vss sky130_fd_pr__nfet_01v8 w=5 l=12 nf=1 m=9
XSB xb cmc vss vss sky130_fd_pr__nfet_01v8 w=5 l=12 nf=1 m=9
XCA outn gna xa vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 m=2
XCB outp gnb xb vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 m=2
XQA outn gpa ya vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 m=6
XQB outp gpb yb vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 m=6
XUA ya vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 nf=1 m=2
XUB yb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 nf=1 m=2
* boosters
XBNA xa gna refn vbp ibias vcn vdd vss ota_boostn
XBNB xb gnb refn vbp ibias vcn vdd vss ota_boostn
XBPA ya gpa refp vbp ibias vcp vdd vss ota_boostp
XBPB yb gpb refp vbp ibias vcp vdd vss ota_boostp
.ends

* booster of an nmos cascode: pmos pair folded onto nmos cascodes, pmos mirror, mos capacitor on the output
.subckt ota_boostn in out ref vbp vbn vcn vdd vss
XT t vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 m=1
XR fr ref t t sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 m=1
XI fi in t t sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 m=1
XSR fr vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 m=2
XSI fi vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 m=2
XCR dr vcn fr vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=1
XCI out vcn fi vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=1
XMR dr dr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 m=1
XMI out dr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 m=1
XCC vss out vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 m=1
.ends

* booster of a pmos cascode: nmos pair folded onto pmos cascodes, nmos mirror, mos capacitor on the output
.subckt ota_boostp in out ref vbp vbn vcp vdd vss
XT t vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 m=2
XR fr ref t vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 m=1
XI fi in t vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 m=1
XSR fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 m=1
XSI fi vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 m=1
XCR dr vcp fr vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 m=2
XCI out vcp fi vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 m=2
XMR dr dr vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 m=1
XMI out dr vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 m=1
XCC vdd out vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 m=1
.ends
