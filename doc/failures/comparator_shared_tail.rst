Comparator trip point moving with common mode
=============================================

The dual-pair StrongARM first had one tail switch for both input pairs. A
shared tail hands more current to the pair at the higher common mode, so a
50 mV difference between the input and reference common modes moved the trip
point by 40 mV (offset bench at tt, schematic).

Each pair now has its own 1/0.15 tail switch, which brings the shift to 26 mV
for the same 50 mV. The ladder taps and the residues share the 0.9 V common
mode, so the remaining shift is small in the converter.
