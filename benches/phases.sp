* Phase generator timing and power at 4 MHz

.param tclk=250n

* Supplies and the 0.9 V node of the switch loads
vsup vdd 0 {vdd}
vclksup vddclk 0 {vdd}
vmid midsrc 0 0.9
rmid midsrc mid 50

* Clock through two kit inverters
vclk clksrc 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclk clksrc clkin 100
xclk1 clkin 0 0 vddclk vddclk clkmid sky130_fd_sc_hd__inv_2
xclk2 clkmid 0 0 vddclk vddclk clk sky130_fd_sc_hd__inv_2

xdut clk p1 p1b p2 p2b p1a p1ab p2a p2ab pg pgb vdd 0 phases

* Input and DAC switches, 60 a phase
xlp1_1 mid mid p1 p1b vdd 0 tgate
xlp1_2 mid mid p1 p1b vdd 0 tgate
xlp1_3 mid mid p1 p1b vdd 0 tgate
xlp1_4 mid mid p1 p1b vdd 0 tgate
xlp1_5 mid mid p1 p1b vdd 0 tgate
xlp1_6 mid mid p1 p1b vdd 0 tgate
xlp1_7 mid mid p1 p1b vdd 0 tgate
xlp1_8 mid mid p1 p1b vdd 0 tgate
xlp1_9 mid mid p1 p1b vdd 0 tgate
xlp1_10 mid mid p1 p1b vdd 0 tgate
xlp1_11 mid mid p1 p1b vdd 0 tgate
xlp1_12 mid mid p1 p1b vdd 0 tgate
xlp1_13 mid mid p1 p1b vdd 0 tgate
xlp1_14 mid mid p1 p1b vdd 0 tgate
xlp1_15 mid mid p1 p1b vdd 0 tgate
xlp1_16 mid mid p1 p1b vdd 0 tgate
xlp1_17 mid mid p1 p1b vdd 0 tgate
xlp1_18 mid mid p1 p1b vdd 0 tgate
xlp1_19 mid mid p1 p1b vdd 0 tgate
xlp1_20 mid mid p1 p1b vdd 0 tgate
xlp1_21 mid mid p1 p1b vdd 0 tgate
xlp1_22 mid mid p1 p1b vdd 0 tgate
xlp1_23 mid mid p1 p1b vdd 0 tgate
xlp1_24 mid mid p1 p1b vdd 0 tgate
xlp1_25 mid mid p1 p1b vdd 0 tgate
xlp1_26 mid mid p1 p1b vdd 0 tgate
xlp1_27 mid mid p1 p1b vdd 0 tgate
xlp1_28 mid mid p1 p1b vdd 0 tgate
xlp1_29 mid mid p1 p1b vdd 0 tgate
xlp1_30 mid mid p1 p1b vdd 0 tgate
xlp1_31 mid mid p1 p1b vdd 0 tgate
xlp1_32 mid mid p1 p1b vdd 0 tgate
xlp1_33 mid mid p1 p1b vdd 0 tgate
xlp1_34 mid mid p1 p1b vdd 0 tgate
xlp1_35 mid mid p1 p1b vdd 0 tgate
xlp1_36 mid mid p1 p1b vdd 0 tgate
xlp1_37 mid mid p1 p1b vdd 0 tgate
xlp1_38 mid mid p1 p1b vdd 0 tgate
xlp1_39 mid mid p1 p1b vdd 0 tgate
xlp1_40 mid mid p1 p1b vdd 0 tgate
xlp1_41 mid mid p1 p1b vdd 0 tgate
xlp1_42 mid mid p1 p1b vdd 0 tgate
xlp1_43 mid mid p1 p1b vdd 0 tgate
xlp1_44 mid mid p1 p1b vdd 0 tgate
xlp1_45 mid mid p1 p1b vdd 0 tgate
xlp1_46 mid mid p1 p1b vdd 0 tgate
xlp1_47 mid mid p1 p1b vdd 0 tgate
xlp1_48 mid mid p1 p1b vdd 0 tgate
xlp1_49 mid mid p1 p1b vdd 0 tgate
xlp1_50 mid mid p1 p1b vdd 0 tgate
xlp1_51 mid mid p1 p1b vdd 0 tgate
xlp1_52 mid mid p1 p1b vdd 0 tgate
xlp1_53 mid mid p1 p1b vdd 0 tgate
xlp1_54 mid mid p1 p1b vdd 0 tgate
xlp1_55 mid mid p1 p1b vdd 0 tgate
xlp1_56 mid mid p1 p1b vdd 0 tgate
xlp1_57 mid mid p1 p1b vdd 0 tgate
xlp1_58 mid mid p1 p1b vdd 0 tgate
xlp1_59 mid mid p1 p1b vdd 0 tgate
xlp1_60 mid mid p1 p1b vdd 0 tgate
xlp2_1 mid mid p2 p2b vdd 0 tgate
xlp2_2 mid mid p2 p2b vdd 0 tgate
xlp2_3 mid mid p2 p2b vdd 0 tgate
xlp2_4 mid mid p2 p2b vdd 0 tgate
xlp2_5 mid mid p2 p2b vdd 0 tgate
xlp2_6 mid mid p2 p2b vdd 0 tgate
xlp2_7 mid mid p2 p2b vdd 0 tgate
xlp2_8 mid mid p2 p2b vdd 0 tgate
xlp2_9 mid mid p2 p2b vdd 0 tgate
xlp2_10 mid mid p2 p2b vdd 0 tgate
xlp2_11 mid mid p2 p2b vdd 0 tgate
xlp2_12 mid mid p2 p2b vdd 0 tgate
xlp2_13 mid mid p2 p2b vdd 0 tgate
xlp2_14 mid mid p2 p2b vdd 0 tgate
xlp2_15 mid mid p2 p2b vdd 0 tgate
xlp2_16 mid mid p2 p2b vdd 0 tgate
xlp2_17 mid mid p2 p2b vdd 0 tgate
xlp2_18 mid mid p2 p2b vdd 0 tgate
xlp2_19 mid mid p2 p2b vdd 0 tgate
xlp2_20 mid mid p2 p2b vdd 0 tgate
xlp2_21 mid mid p2 p2b vdd 0 tgate
xlp2_22 mid mid p2 p2b vdd 0 tgate
xlp2_23 mid mid p2 p2b vdd 0 tgate
xlp2_24 mid mid p2 p2b vdd 0 tgate
xlp2_25 mid mid p2 p2b vdd 0 tgate
xlp2_26 mid mid p2 p2b vdd 0 tgate
xlp2_27 mid mid p2 p2b vdd 0 tgate
xlp2_28 mid mid p2 p2b vdd 0 tgate
xlp2_29 mid mid p2 p2b vdd 0 tgate
xlp2_30 mid mid p2 p2b vdd 0 tgate
xlp2_31 mid mid p2 p2b vdd 0 tgate
xlp2_32 mid mid p2 p2b vdd 0 tgate
xlp2_33 mid mid p2 p2b vdd 0 tgate
xlp2_34 mid mid p2 p2b vdd 0 tgate
xlp2_35 mid mid p2 p2b vdd 0 tgate
xlp2_36 mid mid p2 p2b vdd 0 tgate
xlp2_37 mid mid p2 p2b vdd 0 tgate
xlp2_38 mid mid p2 p2b vdd 0 tgate
xlp2_39 mid mid p2 p2b vdd 0 tgate
xlp2_40 mid mid p2 p2b vdd 0 tgate
xlp2_41 mid mid p2 p2b vdd 0 tgate
xlp2_42 mid mid p2 p2b vdd 0 tgate
xlp2_43 mid mid p2 p2b vdd 0 tgate
xlp2_44 mid mid p2 p2b vdd 0 tgate
xlp2_45 mid mid p2 p2b vdd 0 tgate
xlp2_46 mid mid p2 p2b vdd 0 tgate
xlp2_47 mid mid p2 p2b vdd 0 tgate
xlp2_48 mid mid p2 p2b vdd 0 tgate
xlp2_49 mid mid p2 p2b vdd 0 tgate
xlp2_50 mid mid p2 p2b vdd 0 tgate
xlp2_51 mid mid p2 p2b vdd 0 tgate
xlp2_52 mid mid p2 p2b vdd 0 tgate
xlp2_53 mid mid p2 p2b vdd 0 tgate
xlp2_54 mid mid p2 p2b vdd 0 tgate
xlp2_55 mid mid p2 p2b vdd 0 tgate
xlp2_56 mid mid p2 p2b vdd 0 tgate
xlp2_57 mid mid p2 p2b vdd 0 tgate
xlp2_58 mid mid p2 p2b vdd 0 tgate
xlp2_59 mid mid p2 p2b vdd 0 tgate
xlp2_60 mid mid p2 p2b vdd 0 tgate

* Top-plate switches, 16 a phase
xla1_1 mid mid p1a p1ab vdd 0 tgate
xla1_2 mid mid p1a p1ab vdd 0 tgate
xla1_3 mid mid p1a p1ab vdd 0 tgate
xla1_4 mid mid p1a p1ab vdd 0 tgate
xla1_5 mid mid p1a p1ab vdd 0 tgate
xla1_6 mid mid p1a p1ab vdd 0 tgate
xla1_7 mid mid p1a p1ab vdd 0 tgate
xla1_8 mid mid p1a p1ab vdd 0 tgate
xla1_9 mid mid p1a p1ab vdd 0 tgate
xla1_10 mid mid p1a p1ab vdd 0 tgate
xla1_11 mid mid p1a p1ab vdd 0 tgate
xla1_12 mid mid p1a p1ab vdd 0 tgate
xla1_13 mid mid p1a p1ab vdd 0 tgate
xla1_14 mid mid p1a p1ab vdd 0 tgate
xla1_15 mid mid p1a p1ab vdd 0 tgate
xla1_16 mid mid p1a p1ab vdd 0 tgate
xla2_1 mid mid p2a p2ab vdd 0 tgate
xla2_2 mid mid p2a p2ab vdd 0 tgate
xla2_3 mid mid p2a p2ab vdd 0 tgate
xla2_4 mid mid p2a p2ab vdd 0 tgate
xla2_5 mid mid p2a p2ab vdd 0 tgate
xla2_6 mid mid p2a p2ab vdd 0 tgate
xla2_7 mid mid p2a p2ab vdd 0 tgate
xla2_8 mid mid p2a p2ab vdd 0 tgate
xla2_9 mid mid p2a p2ab vdd 0 tgate
xla2_10 mid mid p2a p2ab vdd 0 tgate
xla2_11 mid mid p2a p2ab vdd 0 tgate
xla2_12 mid mid p2a p2ab vdd 0 tgate
xla2_13 mid mid p2a p2ab vdd 0 tgate
xla2_14 mid mid p2a p2ab vdd 0 tgate
xla2_15 mid mid p2a p2ab vdd 0 tgate
xla2_16 mid mid p2a p2ab vdd 0 tgate

* Gap reset switches
xlg_1 mid mid pg pgb vdd 0 tgate
xlg_2 mid mid pg pgb vdd 0 tgate
xlg_3 mid mid pg pgb vdd 0 tgate
xlg_4 mid mid pg pgb vdd 0 tgate
xlg_5 mid mid pg pgb vdd 0 tgate
xlg_6 mid mid pg pgb vdd 0 tgate
xlg_7 mid mid pg pgb vdd 0 tgate
xlg_8 mid mid pg pgb vdd 0 tgate
xlg_9 mid mid pg pgb vdd 0 tgate
xlg_10 mid mid pg pgb vdd 0 tgate
xlg_11 mid mid pg pgb vdd 0 tgate
xlg_12 mid mid pg pgb vdd 0 tgate
xlg_13 mid mid pg pgb vdd 0 tgate
xlg_14 mid mid pg pgb vdd 0 tgate
xlg_15 mid mid pg pgb vdd 0 tgate
xlg_16 mid mid pg pgb vdd 0 tgate

* Comparator clocks
* Stand in for each comparator's clock with the NMOS gate of one switch, 9 on p1ab and 6 on p2ab.
xlc1_1 mid mid p1ab vdd vdd 0 tgate
xlc1_2 mid mid p1ab vdd vdd 0 tgate
xlc1_3 mid mid p1ab vdd vdd 0 tgate
xlc1_4 mid mid p1ab vdd vdd 0 tgate
xlc1_5 mid mid p1ab vdd vdd 0 tgate
xlc1_6 mid mid p1ab vdd vdd 0 tgate
xlc1_7 mid mid p1ab vdd vdd 0 tgate
xlc1_8 mid mid p1ab vdd vdd 0 tgate
xlc1_9 mid mid p1ab vdd vdd 0 tgate
xlc2_1 mid mid p2ab vdd vdd 0 tgate
xlc2_2 mid mid p2ab vdd vdd 0 tgate
xlc2_3 mid mid p2ab vdd vdd 0 tgate
xlc2_4 mid mid p2ab vdd vdd 0 tgate
xlc2_5 mid mid p2ab vdd vdd 0 tgate
xlc2_6 mid mid p2ab vdd vdd 0 tgate

.control
set num_threads=1
save p1 p2 p1a p2a pg vdd i(vsup)
tran 0.2n 850n

* Threshold at half the supply
meas tran vsupply find v(vdd) at=1n
let half = vsupply / 2

* Gap 2 to 1 after 620 ns, gap 1 to 2 after 750 ns
meas tran g12 trig v(p1) val=$&half fall=1 td=750n targ v(p2) val=$&half rise=1 td=750n
meas tran g21 trig v(p2) val=$&half fall=1 td=620n targ v(p1) val=$&half rise=1 td=620n
let gap12 = g12 * 1e9
let gap21 = g21 * 1e9
echo "gap12_ns = $&gap12"
echo "gap21_ns = $&gap21"
let gapmin = min(gap12, gap21)
let gapmax = max(gap12, gap21)
echo "gap_min_ns = $&gapmin"
echo "gap_max_ns = $&gapmax"

* Lead of the advanced phases
meas tran l1 trig v(p1a) val=$&half fall=1 td=750n targ v(p1) val=$&half fall=1 td=750n
meas tran l2 trig v(p2a) val=$&half fall=1 td=620n targ v(p2) val=$&half fall=1 td=620n
let lead1 = l1 * 1e9
let lead2 = l2 * 1e9
echo "lead1_ns = $&lead1"
echo "lead2_ns = $&lead2"
let leadmin = min(lead1, lead2)
let leadmax = max(lead1, lead2)
echo "lead_min_ns = $&leadmin"
echo "lead_max_ns = $&leadmax"

* Gap reset pulses and their margins to the phases
meas tran tp1f when v(p1)=$&half fall=1 td=750n
meas tran tp2r when v(p2)=$&half rise=1 td=750n
meas tran tp2f when v(p2)=$&half fall=1 td=620n
meas tran tp1r when v(p1)=$&half rise=1 td=620n
meas tran tgr12 when v(pg)=$&half rise=1 td=750n
meas tran tgf12 when v(pg)=$&half fall=1 td=750n
meas tran tgr21 when v(pg)=$&half rise=1 td=620n
meas tran tgf21 when v(pg)=$&half fall=1 td=620n
let width = min(tgf12 - tgr12, tgf21 - tgr21)
let pgw = width * 1e9
echo "pg_ns = $&pgw"
let margin = min(min(tgr12 - tp1f, tp2r - tgf12), min(tgr21 - tp2f, tp1r - tgf21))
let pgm = margin * 1e9
echo "pg_margin_ns = $&pgm"

* Supply power over two whole periods
let psup = -v(vdd) * i(vsup)
meas tran pavg avg psup from=350n to=850n
let power = pavg * 1e6
echo "power_uw = $&power"
.endc

.end
