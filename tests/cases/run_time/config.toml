# two benches of a sign-off, one at every corner and a wire setting, one with no corner
[[corner]]
name = "tt"

[[corner]]
name = "ss"

[[corner]]
name = "ff"

[[bench]]
name = "dco"
command = "python3 benches/dco.py"

[[bench]]
name = "logic"
command = "python3 benches/logic.py"
no_corners = "RTL only"

# a planted bug whose row's bench reruns in the fault stage
[[fault]]
patch = "tests/faults/dco_slip.patch"
fails = "spec:range_low"
