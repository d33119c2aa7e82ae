# pulse-rack routing tracks for ORFS: every routing layer on its tech-LEF pitch and offset.
# Our row is 2.38 um = 7 x 0.34, so the li1/met1 tracks (pitch 0.34, offset 0.17) line up
# with every row, N and FS; the 0.46 site matches the vertical li1/met2 pitch.
foreach layer [[ord::get_db_tech] getLayers] {
    if {[$layer getType] eq "ROUTING"} {
        make_tracks [$layer getName]
    }
}
