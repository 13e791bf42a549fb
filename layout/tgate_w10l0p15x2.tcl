thetra::build tgate_w10l0p15x2 {thetra::tgate 10 0.15 2} build
