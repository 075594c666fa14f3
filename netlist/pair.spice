* Shared amplifier with two 100 fF stages
.subckt pair inp inn outp outn hia loa hib lob vrefp vrefn vcm ib p1 p1b p2 p2b p1a p1ab p2a p2ab pg pgb vdd vss

* shared amplifier, summing nodes sump = inn and sumn = inp
xamp sumn sump outp outn vcm ib p1 p1b p2 p2b pg pgb vdd vss ota

* stages, gap reset and wiring around it
xstages inp inn sump sumn outp outn hia loa hib lob vrefp vrefn vcm p1 p1b p2 p2b p1a p1ab p2a p2ab pg pgb vdd vss pair_stages
.ends pair

* Odd and even stage on a shared amplifier's summing nodes and outputs
* The stability bench opens the loop between these and the amplifier, so it uses this
* subcircuit as it stands.
.subckt pair_stages inp inn sump sumn outp outn hia loa hib lob vrefp vrefn vcm p1 p1b p2 p2b p1a p1ab p2a p2ab pg pgb vdd vss

* odd stage samples the previous amplifier during p1, amplifies during p2
xodd inp inn sump sumn outp outn hia loa p1 p1b p1a p1ab p2 p2b vrefp vrefn vcm vdd vss mdac

* even stage samples the odd one during p2, amplifies during p1
xeven outp outn sump sumn outp outn hib lob p2 p2b p2a p2ab p1 p1b vrefp vrefn vcm vdd vss mdac

* gap reset, so each phase starts from zero; two gates on the outputs for half the resistance
xgapi sump sumn pg pgb vdd vss tgate
xgapo1 outp outn pg pgb vdd vss tgate
xgapo2 outp outn pg pgb vdd vss tgate

* wire estimates
cwsp sump vss 8f
cwsn sumn vss 8f
cwop outp vss 25f
cwon outn vss 25f
.ends pair_stages
