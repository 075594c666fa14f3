* Shared amplifier with two 100 fF stages
.subckt pair inp inn outp outn sump sumn ampp ampn hia loa hib lob vrefp vrefn vcm ib p1 p1b p2 p2b p1a p1ab p2a p2ab pg pgb vdd vss

* The summing nodes leave the pair twice, on the stage side (sump, sumn) and on the amplifier
* side (ampp, ampn), as in the core. The converter joins each pair by net name, and the loop
* benches open the amplifier's loop between them.

* shared amplifier, ampp joins sump and drives the inverting input
xamp ampn ampp outp outn vcm ib p1 p1b p2 p2b pg pgb vdd vss ota

* stages and gap reset on the stage side
xstages inp inn sump sumn outp outn hia loa hib lob vrefp vrefn vcm p1 p1b p2 p2b p1a p1ab p2a p2ab pg pgb vdd vss pair_stages
.ends pair

* Odd and even stage on a shared amplifier's summing nodes and outputs
* The pair is drawn, so this network carries no wire estimates. The stability and
* pair_loop benches add them where they use the network on the schematic.
.subckt pair_stages inp inn sump sumn outp outn hia loa hib lob vrefp vrefn vcm p1 p1b p2 p2b p1a p1ab p2a p2ab pg pgb vdd vss

* odd stage samples the previous amplifier during p1, amplifies during p2
xodd inp inn sump sumn outp outn hia loa p1 p1b p1a p1ab p2 p2b vrefp vrefn vcm vdd vss mdac

* even stage samples the odd one during p2, amplifies during p1
xeven outp outn sump sumn outp outn hib lob p2 p2b p2a p2ab p1 p1b vrefp vrefn vcm vdd vss mdac

* gap reset, so each phase starts from zero; two gates on the outputs for half the resistance
xgapi sump sumn pg pgb vdd vss tgate
xgapo1 outp outn pg pgb vdd vss tgate
xgapo2 outp outn pg pgb vdd vss tgate
.ends pair_stages
