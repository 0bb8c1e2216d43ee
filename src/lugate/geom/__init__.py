"""Pure drawing helpers. Integer database units (1 dbu = 1 nm) throughout."""
