thetra::build driver_n1p2l0p15 {thetra::driver 1 2 0.15} build
