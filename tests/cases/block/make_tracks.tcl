# Routing tracks of the tech LEF (sg13g2_tech.lef), offsets from the die origin:
# Metal1/3/5 horizontal, pitch 0.42; Metal2/4 vertical, pitch 0.48; offset 0.
# The platform's own make_tracks.tcl lays Metal2 at x pitch 0.42 and Metal3 at y pitch 0.48,
# which puts our Metal2 pin stripes (x = 0.48 i) and the Metal3 vbias rail (y = 0.84) off the
# tracks (DRT-0419). TopMetal1/2 stay as the platform lays them (the PDN's layers).
# Measured on this block: with these tracks detailed route ends with 0 violations after 2
# iterations; with the platform's, the same block stayed at 3-4 Metal3 spacing violations.
make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
