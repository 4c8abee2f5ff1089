# Routing tracks on the standard cells' grid: CoreSite is 0.48 um wide and 3.78 um
# (9 x 0.42) high, so Metal1 to Metal5 get a 0.48 um pitch in x and 0.42 um in y.
# The platform's own file gives 0.48/0.48 and 0.42/0.42 pairs that miss that grid
# (routing took three times as long with it on this kit). The top metals are the
# platform's.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
