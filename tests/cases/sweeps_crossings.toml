# two rows on one bench at two corners, a third corner on another bench
kind = "models"
kit = "sky130"

[models]
no_liberty = "test case"

[library]
cells = ["trova_cdac"]
schematic = "build/xschem/{cell}.spice"

[[corner]]
name = "slow"
process = "ss"
vdd = 1.62
temp = -20
res = "high"
cap = "high"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.62
temp = 110
res = "low"
cap = "low"

[[corner]]
name = "skew"
process = "sf"
vdd = 1.8
temp = 27

[[bench]]
name = "top_cap"
deck = "benches/top_cap.sp"

[[bench]]
name = "cmp_cm"
command = "python3 benches/cmp_cm.py"
cell = ["trova_comparator"]

[[spec]]
name = "top_plate_n"
about = "Fixed capacitance of TOP_N"
figure = "top_cap.fixed_n_units"
min = 0.7
max = 1.3
unit = "u"
corners = ["slow", "fast"]
reason = "test"

[[spec]]
name = "top_plate_p"
about = "Fixed capacitance of TOP_P"
figure = "top_cap.fixed_p_units"
min = 0.7
max = 1.3
unit = "u"
corners = ["slow", "fast"]
reason = "test"

[[spec]]
name = "comparator_window"
about = "Wrong decisions at +-2 mV"
figure = "cmp_cm.wrong"
max = 0
unit = "decisions"
