thetra::build diffpair_p_w5l1x8 {thetra::diffpair pfet_01v8 5 1 8} build
