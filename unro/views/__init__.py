"""What a designer reads: Liberty, Verilog, datasheets, the kit comparison, the flare report, and
the checks of those views against re-simulation. In: characterisation results. Out: views/, reports/."""
