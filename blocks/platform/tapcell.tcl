# Taps of ibt130: ibt_tap_1 every 28 um in a row, staggered by 14 um between rows
tapcell \
  -distance 14 \
  -tapcell_master "$::env(TAP_CELL_NAME)"
