# READY high while VCC is absent

Seen in the design review's start-up case with VDD first and RST_N released with VDD, VCC arriving 3 us later, at typical: three decisions were taken with VCC at 0 V and vrep = vref = 0, and DONE rose on code 30 with the array at 7.30 mA, 21.7% high. With VCC at 0 V and no IREF, READY read 1.20 V.

The READY driver on VDD inverted a VCC-domain node. With VCC absent that node sits at 0 V, so the VDD stage read it as IREF flowing.

We restore the VCC-domain flag once more on VCC and drive READY through two inverters on VDD, so READY follows a node that can only be high while VCC is up and the IREF copy conducts. The logic also returns to its wait with code 16 when READY reads low for eight clocks before DONE, the same count that its start needs, so a short dip at a code step is ignored. The cal bench's sequence 5 repeats the failing case (VDD first, RST_N released with VDD, VCC 2 us later) and the logic bench has a case with READY lost for 30 clocks and one with a 7-clock dip in the search.
