# finalists of write_corner: every binding static row over the corners and the range ends
set candidates {
    u3_g1.26_0.5 {pu_l 3 pg_w 1.26 pg_l 0.5}
    u5_g1.68_0.65 {pu_l 5 pg_w 1.68 pg_l 0.65}
    u6_g1.68_0.65 {pu_l 6 pg_w 1.68 pg_l 0.65}
    u8_g1.68_0.65 {pu_l 8 pg_w 1.68 pg_l 0.65}
    u4_g2.1_0.65 {pu_l 4 pg_w 2.1 pg_l 0.65}
    u6_g2.1_0.5 {pu_l 6 pg_w 2.1 pg_l 0.5}
    u4_g1.68_0.8 {pu_l 4 pg_w 1.68 pg_l 0.8}
    u5_g1.68_0.8 {pu_l 5 pg_w 1.68 pg_l 0.8}
    u6_g1.68_0.8 {pu_l 6 pg_w 1.68 pg_l 0.8}
}
set conditions {}
foreach corner {tt ss ff sf fs} {
    foreach bench {write hold read} {
        lappend conditions [list $bench $corner 27 0.6]
    }
    foreach temp {-40 85} {
        foreach vdd {0.57 0.63} {
            lappend conditions [list write $corner $temp $vdd]
        }
    }
}
lappend conditions {leak tt 27 0.6} {leak tt 85 0.6} {read tt 27 0.4}
