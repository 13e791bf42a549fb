# pfet mirror of 5/4 um fingers on one gate, a reference finger and two
# branches of four
thetra::build bank_p_w5l4_1x4x4 {
    set reference [thetra::flip {vdd g 4 dref}]
    set a {vdd g 4 da}
    set b {vdd g 4 db}
    thetra::bank pfet_01v8 [list \
        [list 5 [thetra::chain $reference $a [thetra::flip $a] $b [thetra::flip $b]]] \
        [list 5 [thetra::chain $b [thetra::flip $b] $a [thetra::flip $a]]]]
} build
