# Pin access before global routing

# Look for one access point a pin instead of three. With three, pin access took 3.5 CPU-minutes
# and each routing iteration four times as long, and the routing still ends clean with one.
rename pin_access stock_pin_access
proc pin_access { args } {
  stock_pin_access -min_access_points 1 {*}$args
}
