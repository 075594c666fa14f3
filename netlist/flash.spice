* Two-bit flash on the last residue
.subckt flash inp inn t2 t4 t6 clk fm fz fp vdd vss

* thresholds -Vref/2, 0 and +Vref/2, thermometer out
xlow inp inn t2 t6 clk hil lol fm vdd vss comparator
xmid inp inn t4 t4 clk him lom fz vdd vss comparator
xhigh inp inn t6 t2 clk hih loh fp vdd vss comparator
.ends flash
