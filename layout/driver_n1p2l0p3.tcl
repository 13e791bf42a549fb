thetra::build driver_n1p2l0p3 {thetra::driver 1 2 0.3} build
