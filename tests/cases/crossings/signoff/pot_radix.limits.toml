[[corner]]
name = "tt"

[[corner]]
name = "cold"

[[corner]]
name = "hot"
