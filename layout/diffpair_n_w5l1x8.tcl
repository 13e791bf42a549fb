thetra::build diffpair_n_w5l1x8 {thetra::diffpair nfet_01v8 5 1 8} build
