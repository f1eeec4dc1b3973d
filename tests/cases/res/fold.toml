kind = "analog"
kit = "sky130"
name = "fold"

# The folded strings of tests/res.test, each built into a folder of its own
[library]
cells = ["fold_1", "fold_2", "fold_3", "fold_4", "fold_5"]
layout = "build/tests/res/{cell}/mag/{cell}.mag"
schematic = "build/tests/res/{cell}/spice/{cell}.spice"
parasitics = "c"
