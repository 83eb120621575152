# Operating point lost with the mirror powered down at the slow corner

Seen in the dac bench at the slow corner (ss, 85 C): with PD high and code 31, gmin stepping, source stepping and the transient operating point all failed.

With PD high the copy and its cascode are both off, and the copy's drain (which is also the cascode's well) was tied to nothing else. After the cascode was widened to 400 um its leakage left that node without a defined voltage at 85 C.

We added a small HV PMOS that pulls the copy's drain to VCC while PD is high, as the replica's collector already had. The dac bench then converges at every corner.
