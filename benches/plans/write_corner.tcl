# write trip at the corner that sets the cell, fs at -40 C and 0.57 V
set candidates {}
foreach pu_l {3 4 5 6 8} {
    foreach pg_w {1.26 1.68 2.1} {
        foreach pg_l {0.35 0.5 0.65} {
            lappend candidates u${pu_l}_g${pg_w}_${pg_l} [list pu_l $pu_l pg_w $pg_w pg_l $pg_l]
        }
    }
}
set conditions {{write fs -40 0.57}}
