* ota: fully differential folded cascode, pmos pair in its own n-well, gain-boosted cascodes, stacked folding sinks partly on cmc, bias from 1 uA at ibias
.subckt ota inp inn outp outn cmc ibias vdd vss
* bias
XBN1 ibias ibias bn vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 m=1 mult=1
XBN2 bn ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 m=1 mult=1
XBM1 vbp ibias bm vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 m=1 mult=1
XBM2 bm ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 m=1 mult=1
XBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 nf=1 m=1 mult=1
XNS vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 m=1 mult=1
XND vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 m=1 mult=1
* folding node references
XRNS rn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 m=1 mult=1
XRND rn rn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 m=1 mult=1
XRNF vdd rn refn vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 m=12 mult=12
XRNT refn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 m=1 mult=1
XRPS rp vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 m=1 mult=1
XRPD rp rp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=12 nf=1 m=2 mult=2
XRPF vss rp refp refp sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 m=2 mult=2
XRPT refp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 m=1 mult=1
* input pair and tail
XTAIL s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 nf=1 m=18 mult=18
XPA xa inp s s sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 m=32 mult=32
XPB xb inn s s sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 m=32 mult=32
* folding sinks, each chain a 4 um device over a 20 um device, most chains on ibias and two on cmc
XSA1 xa ibias sa vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 m=11 mult=11
XSA2 sa ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 m=11 mult=11
XSB1 xb ibias sb vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 m=11 mult=11
XSB2 sb ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 m=11 mult=11
XKA1 xa cmc ka vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 m=2 mult=2
XKA2 ka cmc vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 m=2 mult=2
XKB1 xb cmc kb vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 m=2 mult=2
XKB2 kb cmc vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 m=2 mult=2
* cascodes and top sources
XCA outn gna xa vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 m=2 mult=2
XCB outp gnb xb vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 m=2 mult=2
XQA outn gpa ya vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 m=6 mult=6
XQB outp gpb yb vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 m=6 mult=6
XUA ya vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 nf=1 m=4 mult=4
XUB yb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 nf=1 m=4 mult=4
* boosters
XBNA xa gna refn vbp vbn rn vdd vss xbna_t xbna_fr xbna_fi xbna_dr ota_boostn
XBNB xb gnb refn vbp vbn rn vdd vss xbnb_t xbnb_fr xbnb_fi xbnb_dr ota_boostn
XBPA ya gpa refp vbp vbn rp vdd vss xbpa_t xbpa_fr xbpa_fi xbpa_dr ota_boostp
XBPB yb gpb refp vbp vbn rp vdd vss xbpb_t xbpb_fr xbpb_fi xbpb_dr ota_boostp
* end dummies whose strips are not all on the rail
XDUMSI ibias vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 m=1 mult=1
XDUMSA xa vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 m=1 mult=1
XDUMSB xb vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 m=1 mult=1
XDUMSV vbp vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 m=1 mult=1
XDUMUV vbp vdd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 nf=1 m=1 mult=1
XDUMPA xa vdd s s sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 m=4 mult=4
XDUMPB xb vdd s s sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 m=4 mult=4
XDUMCA xa vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 m=2 mult=2
XDUMCB xb vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 m=2 mult=2
XDUMQA ya vdd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 m=2 mult=2
XDUMQB yb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 m=2 mult=2
XDUMNV vbn vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 m=1 mult=1
XDUMNR refn vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 m=1 mult=1
XDUMNP rp vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 m=1 mult=1
XDUMNN rn vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 m=1 mult=1
XDUMNF refn vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 m=2 mult=2
XDUMPV vbn vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 m=1 mult=1
XDUMPN rn vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 m=1 mult=1
XDUMPR refp vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 m=1 mult=1
XDUMRF refp vdd refp refp sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 m=2 mult=2
.ends

* booster of an nmos cascode: pmos pair folded onto nmos cascodes, pmos mirror, mos capacitor on the output
.subckt ota_boostn in out ref vbp vbn vcn vdd vss t fr fi dr
XT t vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 m=2 mult=2
XR fr ref t t sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 m=1 mult=1
XI fi in t t sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 m=1 mult=1
XSR fr vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 m=2 mult=2
XSI fi vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 m=2 mult=2
XCR dr vcn fr vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=1 mult=1
XCI out vcn fi vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=1 mult=1
XMR dr dr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 m=1 mult=1
XMI out dr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 m=1 mult=1
XCC vss out vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 m=1 mult=1
* end dummies
XDUMMR dr vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 m=1 mult=1
XDUMMI out vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 m=1 mult=1
XDUMR fr vdd t t sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 m=1 mult=1
XDUMI fi vdd t t sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 m=1 mult=1
XDUMCR fr vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=1 mult=1
XDUMCD dr vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=1 mult=1
XDUMCI fi vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=1 mult=1
XDUMCO out vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=1 mult=1
.ends

* booster of a pmos cascode: nmos pair folded onto pmos cascodes, nmos mirror, mos capacitor on the output
.subckt ota_boostp in out ref vbp vbn vcp vdd vss t fr fi dr
XT t vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 m=1 mult=1
XR fr ref t vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 m=1 mult=1
XI fi in t vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 m=1 mult=1
XSR fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 m=1 mult=1
XSI fi vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 m=1 mult=1
XCR dr vcp fr vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 m=1 mult=1
XCI out vcp fi vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 m=1 mult=1
XMR dr dr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=1 mult=1
XMI out dr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=1 mult=1
XCC vdd out vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 m=1 mult=1
* end dummies
XDUMT t vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 m=1 mult=1
XDUMR fr vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 m=1 mult=1
XDUMI fi vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 m=1 mult=1
XDUMMR dr vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=1 mult=1
XDUMMI out vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=1 mult=1
XDUMSR fr vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 m=1 mult=1
XDUMSI fi vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 m=1 mult=1
XDUMCR fr vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 m=1 mult=1
XDUMCD dr vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 m=1 mult=1
XDUMCI fi vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 m=1 mult=1
XDUMCO out vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 m=1 mult=1
.ends
