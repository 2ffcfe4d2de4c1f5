# ibt_tap_1: ties nwell to VPWR and substrate to VGND
tap
