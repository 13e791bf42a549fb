thetra::build tgate_w0p42l0p3x2 {thetra::tgate 0.42 0.3 2} build
