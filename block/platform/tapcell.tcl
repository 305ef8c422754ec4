# The tap is also the endcap. The distance is tapcell's checkerboard step, so the inner rows get a tap
# every two steps and the first and last rows one every step.
tapcell -distance $::env(SCAFT_TAP_DISTANCE) \
  -tapcell_master $::env(TAP_CELL_NAME) \
  -endcap_master $::env(TAP_CELL_NAME)
