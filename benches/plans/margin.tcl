# more write margin at fs, -40 C, 0.57 V, against the read margin at sf
set candidates {}
foreach {pu_l pg_w pg_l} {5 1.68 1.0  6 1.68 0.8  5 2.1 0.8  6 1.68 1.0  4 2.1 0.8  5 1.26 1.0  6 1.26 1.0  8 1.26 0.8} {
    lappend candidates u${pu_l}_g${pg_w}_${pg_l} [list pu_l $pu_l pg_w $pg_w pg_l $pg_l]
}
set conditions {{write fs -40 0.57} {read sf 27 0.6} {read tt 27 0.6}}
