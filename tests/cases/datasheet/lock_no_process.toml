# a corner without its process
[[corner]]
name = "tt"
process = "tt"

[[corner]]
name = "ss_cold"
