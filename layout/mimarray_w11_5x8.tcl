# MiM units of 11 x 11 um, 5 x 8 inside a ring of dummies, placed by the assignment table beside this script
thetra::build mimarray_w11_5x8 {
    thetra::mimarray [file join [file dirname [info script]] mimarray_w11_5x8.txt] 11 5 8
} build
