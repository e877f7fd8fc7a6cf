# Two rows among the other tables of a signoff configuration
include = "signoff/biasgen.limits.toml"

[vars]
netlist = "blocks/biasgen/biasgen.spice"
form = "short"

[spice]
include = [
    "benches/forms/$form.sp",
]

[library]
cells = ["biasgen", "mirror_n",
         "mirror_p", "dev_r"]
schematic = "$netlist"

[[spec]]
name = "sink_current"
figure = "compliance.isnk_ua"
min = 9.7
max = 10.3
unit = "uA"
corners = ["tt", "ss_hot_low"]  # two of the ten
stretch = false

[[bench]]
name = "compliance"
deck = "benches/compliance.sp"

[[spec]]
name = "stacked_swing"
figure = "variants.stacked_swing_v"
stretch = true

[[cell]]
name = "dev_r"
schematic = "blocks/biasgen/devices.spice"

[[fault]]
name = "three_segment_r"
patch = "tests/faults/three_segment_r.patch"
fails = "spec:sink_current"
