kind = "analog"
kit = "sky130"
name = "stack_small"

[library]
cells = ["stack_small"]
layout = "build/tests/stack/mag/{cell}.mag"
mag_path = ["build/tests/stack/mag"]
schematic = "build/tests/stack/spice/{cell}.spice"
lef = ["build/tests/stack/lef/{cell}.lef"]
parasitics = "c"
