* Amplifier 1 with stages 1 and 2
.subckt core vinp vinn outp outn sump sumn ampp ampn hi1 lo1 hi2 lo2 vrefp vrefn vcm ib p1 p1b p2 p2b p1a p1ab p2a p2ab pg pgb vdd vss

* The summing nodes leave the core twice, on the stage side (sump, sumn) and on the amplifier
* side (ampp, ampn). The converter joins each pair by net name, and the stability bench opens
* amplifier 1's loop between them.

* shared amplifier, ampp joins sump and drives the inverting input
xamp ampn ampp outp outn vcm ib p1 p1b p2 p2b pg pgb vdd vss ota

* stages and gap reset on the stage side
xstages vinp vinn sump sumn outp outn hi1 lo1 hi2 lo2 vrefp vrefn vcm p1 p1b p2 p2b p1a p1ab p2a p2ab pg pgb vdd vss core_stages
.ends core

* Stages 1 and 2 on amplifier 1's summing nodes and outputs
* The core is drawn, so this network carries no wire estimates. The stability bench adds
* them where it uses the network on the schematic.
.subckt core_stages vinp vinn sump sumn outp outn hi1 lo1 hi2 lo2 vrefp vrefn vcm p1 p1b p2 p2b p1a p1ab p2a p2ab pg pgb vdd vss

* stage 1 samples the input during p1 and amplifies during p2
xstage1 vinp vinn sump sumn outp outn hi1 lo1 p1 p1b p1a p1ab p2 p2b vrefp vrefn vcm vdd vss mdac_a

* stage 2 samples stage 1 during p2 and amplifies during p1
xstage2 outp outn sump sumn outp outn hi2 lo2 p2 p2b p2a p2ab p1 p1b vrefp vrefn vcm vdd vss mdac

* gap reset, so each phase starts from zero; two gates on the outputs for half the resistance
xgapi sump sumn pg pgb vdd vss tgate
xgapo1 outp outn pg pgb vdd vss tgate
xgapo2 outp outn pg pgb vdd vss tgate
.ends core_stages
