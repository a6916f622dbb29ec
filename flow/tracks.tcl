# routing tracks on the standard cells' grid
# The cells' pins sit on a 0.48 um column pitch and a 0.42 um row pitch (3.78 um rows), so every
# routing layer gets both. The platform's own tracks miss that grid, which `signoff help closing`
# reports as three times the routing time.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
