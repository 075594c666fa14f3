* Analog top with the levels between it and the leaf cells, for the whole-converter benches
.include netlist/mdac.spice
.include netlist/mdac_a.spice
.include netlist/core.spice
.include netlist/pair.spice
.include netlist/flash.spice
.include netlist/pipeline.spice

* KLU solves the whole converter about a quarter faster than the default sparse solver
.options klu
