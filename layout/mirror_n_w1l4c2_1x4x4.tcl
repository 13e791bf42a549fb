thetra::build mirror_n_w1l4c2_1x4x4 {thetra::mirror nfet_01v8 1 4 2 {ref 1 a 4 b 4} 3 3} build
