* comparator: four-input dynamic latch that compares inp - inn with refp - refn on the rising edge of latch, with a set-reset output stage
.subckt comparator inp inn refp refn latch outp outn vdd vss
* input pairs on one tail, side a on inp and refn, with the pairs' end dummies
XSA da inp tail vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 m=8 mult=8
XSB db inn tail vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 m=8 mult=8
XRA da refn tail vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 m=8 mult=8
XRB db refp tail vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 m=8 mult=8
XDUMA da vss tail vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 m=8 mult=8
XDUMB db vss tail vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 m=8 mult=8
XT tail latch vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 m=16 mult=16
* regenerative latch
XNA la lb da vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 m=2 mult=2
XNB lb la db vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 m=2 mult=2
XPA la lb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 m=2 mult=2
XPB lb la vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 m=2 mult=2
* reset to vdd of every inner node, the tail included
XCLA la latch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 m=1 mult=1
XCLB lb latch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 m=1 mult=1
XCDA da latch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 m=1 mult=1
XCDB db latch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 m=1 mult=1
XCT tail latch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 m=2 mult=2
* buffers, one equal load on each latch node
XIPA ia la vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 m=1 mult=1
XINA ia la vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 m=1 mult=1
XIPB ib lb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 m=1 mult=1
XINB ib lb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 m=1 mult=1
* set-reset latch of two nor gates, set by ia and reset by ib
XOPA ya ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 m=1 mult=1
XOPB outp outn ya vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 m=1 mult=1
XONA outp ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 m=1 mult=1
XONB outp outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 m=1 mult=1
XOQA yb ia vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 m=1 mult=1
XOQB outn outp yb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 m=1 mult=1
XOMA outn ia vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 m=1 mult=1
XOMB outn outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 m=1 mult=1
* end dummies of the banks whose inner strip is a signal net
XDUMNDA da vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 m=2 mult=2
XDUMNDB db vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 m=2 mult=2
XDUMNIA ia vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 m=1 mult=1
XDUMNIB ib vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 m=1 mult=1
XDUMPLA la vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 m=1 mult=1
XDUMPLB lb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 m=1 mult=1
XDUMPDA da vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 m=1 mult=1
XDUMPDB db vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 m=1 mult=1
XDUMPIA ia vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 m=1 mult=1
XDUMPIB ib vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 m=1 mult=1
XDUMPOUTN outn vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 m=1 mult=1
XDUMPOUTP outp vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 m=1 mult=1
XDUMPT tail vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 m=2 mult=2
.ends
