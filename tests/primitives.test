namespace eval primitives {
    namespace import ::tcltest::*
    package require thetra
    thetra::rules::load sky130A

    case pattern-rows {pair rows alternate ABBA and BAAB} -body {
        list [thetra::pattern 8 0] [thetra::pattern 8 1]
    } -result {{A B B A A B B A} {B A A B B A A B}}

    case pattern-four {four fingers make one ABBA row} -body {
        thetra::pattern 4 0
    } -result {A B B A}

    case pattern-six {a row of six fingers is refused} -body {
        thetra::pattern 6 0
    } -returnCodes error -result {a pair row needs a multiple of four fingers, not 6}

    case strips-abba {an ABBA row has drains on its end strips} -body {
        thetra::stripnets {A B B A} s
    } -result {da s db s da}

    case strips-clash {an ABAB row puts two drains on one strip} -body {
        thetra::stripnets {A B A B} s
    } -returnCodes error -result {pattern A B A B puts db and da on strip 2}

    case pair-device {a pair of another device is refused} -body {
        thetra::diffpair nfet_01v8_lvt 5 1 8
    } -returnCodes error -result {a pair is nfet_01v8 or pfet_01v8, not nfet_01v8_lvt}

    case pair-odd {a pair of an odd finger count is refused} -body {
        thetra::diffpair pfet_01v8 5 1 7
    } -returnCodes error -result {a pair needs an even number of fingers, not 7}

    case ring-under-least {a tap ring one grid step under its least size is refused} -body {
        thetra::ptapring 0 0 1.125 1.2
    } -returnCodes error -result {tap ring 1.125 x 1.2 is under its least size 1.13}

    case ring-under-least-height {the least size holds in both directions} -body {
        thetra::ptapring 0 0 1.2 1.125
    } -returnCodes error -result {tap ring 1.2 x 1.125 is under its least size 1.13}

    case deepwell-under-least {a deep n-well ring one grid step under its least size is refused} -body {
        thetra::dnwring 0 0 4.125 5
    } -returnCodes error -result {deep n-well ring 4.125 x 5 is under its least size 4.13}

    case centroid-mirror {a 1:4:4 mirror on three by three puts the reference in the centre} -body {
        thetra::centroid {ref 1 a 4 b 4} 3 3
    } -result {{a b a} {b ref b} {a b a}}

    case centroid-even {two branches of six on a four by three grid are point-symmetric} -body {
        thetra::centroid {a 6 b 6} 4 3
    } -result {{a b a} {b a b} {b a b} {a b a}}

    case centroid-fill {units that do not fill the grid are refused} -body {
        thetra::centroid {ref 1 a 4 b 3} 3 3
    } -returnCodes error -result {8 units do not fill 3 rows of 3}

    case centroid-odd {two odd branches are refused} -body {
        thetra::centroid {ref 1 a 3 b 5} 3 3
    } -returnCodes error -result {branches ref, a, b have odd unit counts; a 3 by 3 grid has room for 1}

    case centroid-odd-even-grid {an odd branch on a grid with no centre cell is refused} -body {
        thetra::centroid {ref 1 a 5} 2 3
    } -returnCodes error -result {branches ref, a have odd unit counts; a 2 by 3 grid has room for 0}

    case centroid-count {a branch with no units is refused} -body {
        thetra::centroid {ref 0 a 4} 2 2
    } -returnCodes error -result {branch ref needs a whole number of units, not 0}

    case bands-odd {the first of three branches takes the middle of both bands} -body {
        thetra::bands {ref a b} vss
    } -result {{vss xa da xref dref db xb vss} {vss ca g cref g cb vss}}

    case bands-even {two pairs of branches lie mirrored} -body {
        thetra::bands {a b c d} vdd
    } -result {{vdd xa da xc dc dd xd db xb vdd} {vdd ca cc g cd cb vdd}}

    case mirror-device {a mirror of another device is refused} -body {
        thetra::mirror nfet_01v8_lvt 1 4 2 {a 2 b 2} 2 2
    } -returnCodes error -result {a mirror is nfet_01v8 or pfet_01v8, not nfet_01v8_lvt}

    case mirror-clean {a one-row p mirror at the least gate length of a row is drawn clean} -body {
        lassign [magic {
            thetra::build mirror {thetra::mirror pfet_01v8 0.42 0.26 0.26 {a 2 b 2} 1 4} .
            puts "MIRROR [thetra::drccount]"
        }] code output
        list $code [regexp -inline {MIRROR \d+} $output] [regexp -inline {ERROR[^\n]*} $output]
    } -result {0 {{MIRROR 0}} {}}

    case rings-at-least {rings at their least size are drawn clean} -body {
        lassign [magic {
            thetra::build ring {thetra::ptapring 0 0 1.13 1.13 vss} .
            puts "RING [thetra::drccount]"
            thetra::build deepwell {thetra::dnwring 0 0 4.13 4.13 vdnw} .
            puts "DEEPWELL [thetra::drccount]"
        }] code output
        list $code [regexp -inline {RING \d+} $output] [regexp -inline {DEEPWELL \d+} $output] \
            [regexp -inline {ERROR[^\n]*} $output]
    } -result {0 {{RING 0}} {{DEEPWELL 0}} {}}
    case chain-join {chains join on their shared strips, the second turned} -body {
        set a {vss g 20 x g 4 d}
        thetra::chain $a [thetra::flip $a]
    } -result {vss g 20 x g 4 d g 4 x g 20 vss}

    case chain-flip-one {a chain of one finger turns end for end} -body {
        thetra::flip {vdd g 4 s}
    } -result {s g 4 vdd}

    case chain-clash {a chain that does not begin on the last strip is refused} -body {
        thetra::chain {vss g 20 x g 4 d} {vss g 20 y g 4 e}
    } -returnCodes error -result {a chain that begins on vss cannot follow one that ends on d}

    case chain-garbled {a chain with a gate but no closing strip is refused} -body {
        thetra::chain {vss g 20 x g 4}
    } -returnCodes error -result {a chain is strip gate length ... strip, not vss g 20 x g 4}

    case bank-device {a bank of another device is refused} -body {
        thetra::bank nfet_01v8_lvt {{1 {vss g 1 d}}}
    } -returnCodes error -result {a bank is nfet_01v8 or pfet_01v8, not nfet_01v8_lvt}

    case bank-option {an unknown bank option is refused} -body {
        thetra::bank nfet_01v8 {{1 {vss g 1 d}}} -ring vss
    } -returnCodes error -result {unknown bank option -ring}

    case bank-order {a strap order that names a net the bank lacks is refused} -body {
        lassign [magic {
            thetra::build bank {thetra::bank nfet_01v8 {{1 {vss g 1 d}}} -order {x}} .
        }] code output
        regexp -inline {ERROR[^\n]*} $output
    } -result {{ERROR: strap order names x, which the bank does not have}}

    case bank-clean {a bank of two widths with a lone chain at a row end is drawn clean} -body {
        lassign [magic {
            thetra::build bank {
                thetra::bank nfet_01v8 [list \
                    [list 5 [thetra::chain [thetra::flip {vss g 4 ref}] {vss g 4 a} {a g 4 vss}]] \
                    [list 1 [thetra::chain {vss c 0.5 b} {b c 0.5 vss}]]] -order {a b}
            } .
            puts "BANK [thetra::drccount]"
        }] code output
        list $code [regexp -inline {BANK \d+} $output] [regexp -inline {ERROR[^\n]*} $output]
    } -result {0 {{BANK 0}} {}}

    case wire-risers {risers of two nets in one column are refused} -body {
        lassign [magic {
            thetra::build wires {
                thetra::wire a 10 {{a m3 0 0 0.33 0.6}}
                thetra::wire b 5 {{b m3 0 20 0.33 20.6}}
            } .
        }] code output
        regexp -inline {ERROR[^\n]*} $output
    } -result {{ERROR: riser of b at 0.165 um from 4.835 to 20.465 um meets the riser of a from 0.135 to 10.165 um}}

    case wire-through {a trunk that runs through a placed block is refused} -body {
        lassign [magic {
            thetra::build wires {
                set thetra::blocks {{part 0 0 10 10}}
                thetra::wire a 5 {{a m3 -2 -1 -1.67 -0.4} {a m3 12 -1 12.33 -0.4}}
            } .
        }] code output
        regexp -inline {ERROR[^\n]*} $output
    } -result {{ERROR: trunk of a at 5 um runs through part}}

    case wire-trunks {trunks of two nets at one height are refused} -body {
        lassign [magic {
            thetra::build wires {
                thetra::wire a 5 {{a m3 0 0 0.33 0.6} {a m3 4 0 4.33 0.6}}
                thetra::wire b 5.3 {{b m3 2 10 2.33 10.6} {b m3 8 10 8.33 10.6}}
            } .
        }] code output
        regexp -inline {ERROR[^\n]*} $output
    } -result {{ERROR: trunk of b at 5.3 um meets the trunk of a}}

    case wire-layer {a pin on metal1 is refused} -body {
        thetra::wire a 5 {{a m1 0 0 0.3 0.3}}
    } -returnCodes error -result {pin a of a is on m1, not metal2, metal3 or metal4}

    case pick-nets {the pins of a placed part on any of the nets named, in their order} -body {
        set placed {box {0 0 10 4} pins {{da m2 0 1 0.6 1.3} {db m2 0 2 0.6 2.3} {da m2 9.4 1 10 1.3}}}
        list [llength [thetra::pick $placed da]] [lmap pin [thetra::pick $placed db da] {lindex $pin 0}]
    } -result {2 {da db da}}

    case pick-none {a net that the part has no pin on is refused} -body {
        thetra::pick {box {0 0 10 4} pins {{da m2 0 1 0.6 1.3}}} tail
    } -returnCodes error -result {no pin tail on the instance at 0 0 10 4}

    case part-size {width and height come from the part's box, also off the origin} -body {
        set placed {box {-3.5 2 7.25 10.5} pins {}}
        list [thetra::width $placed] [thetra::height $placed]
    } -result {10.75 8.5}
}
namespace delete primitives
