# Pin access with one point a pin
# The stock pin_access looks for several access points on every pin, which took three CPU minutes
# on this kit's cells at each call and tripled the router's time, so every call asks for one.
rename pin_access stock_pin_access
proc pin_access {args} {
  stock_pin_access -min_access_points 1 {*}$args
}
