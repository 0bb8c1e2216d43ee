"""View writers (CDL, and later LEF, Liberty, Verilog) fed by typed data through jinja2 templates."""
