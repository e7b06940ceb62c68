* one anti-parallel pair of cut-off pmos, each device in an n-well of its own
* each well sits on the terminal that is the device's source while it
* conducts (xa conducts from y to x, xb from x to y), so the pair is the same
* seen from either end and its current is an odd function of its drop: a
* stopband tone across it adds no DC current, where one well on x for both
* devices made the pair rectify and shift the bulk's DC level
* 3 um2 a device: the inner wells' junctions to the substrate turn each
* stack into an RC line whose shunt near f0 costs Q, so the wells are kept
* small; the DC gain spread that the smaller area adds stays well inside
* its limit
.subckt pseudo_pair x y
xa y x x y sg13_lv_pmos w=3u l=1u
xb x y y x sg13_lv_pmos w=3u l=1u
.ends pseudo_pair
