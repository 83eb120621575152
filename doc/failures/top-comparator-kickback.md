# Wrong decision from comparator kickback in the whole circuit

Seen in the cal bench at typical (signoff sim cal --corner typical) once every block was in place: the search held code 24 and the array sat 9.4% above 6 mA. At the second decision vrep stood 26 mV above vref, yet the comparator reported the replica low and the trial bit was kept.

The comparator bench fed both inputs from equal 1.5 kohm sources and measured about 1 mV of offset. In place, vrep comes from R_rep (1.5 kohm) and vref from R_ref (6 kohm), and nothing else loaded them. The input pair's gate charge at the clock edge kicked the two inputs by different amounts, about 25 mV apart, at the moment of the decision.

We put 3 pF of cap_cmim on each comparator input inside the comparator, so each kick stays near 1 mV and alike on both sides. The settling to a new code is not slowed (6 kohm times 3 pF is 18 ns). The same run then held code 19 with the array 0.58% above 6 mA.
