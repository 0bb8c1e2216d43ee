"""Cell families: each module holds the spec (ports, function, sizes) and the plan the geometry engine draws."""
