# three corners in an order of their own, one at the slow process
[[corner]]
name = "ff_cold"
process = "ff"

[[corner]]
name = "ss_hot"
process = "ss"

[[corner]]
name = "tt"
process = "tt"
