# stacked nfet chains of a 4 um finger over a 20 um finger on one gate, a
# reference chain and two branches of two
thetra::build bank_n_w5l20u4_1x2x2 {
    set reference [thetra::flip {vss g 20 xref g 4 dref}]
    set a {vss g 20 xa g 4 da}
    set b {vss g 20 xb g 4 db}
    thetra::bank nfet_01v8 [list \
        [list 5 [thetra::chain $reference $a [thetra::flip $a]]] \
        [list 5 [thetra::chain $b [thetra::flip $b]]]]
} build
