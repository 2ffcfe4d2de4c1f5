# ibt_fill_1: rails, wells and implants
fill -sites 1
