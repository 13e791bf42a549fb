thetra::build pnparray_w3p4_3x3 {thetra::pnparray 3.4} build
