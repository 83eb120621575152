# Cascode amplifier out of headroom at the cold corner

Seen in the sense bench at the cold corner (ss, -20 C, VCC 1.2 V): the cascode loop's DC gain fell to 12 dB, the cascode gate sat at 0.14 V, and the copy's VSD was 7 mV below the sense device's (0.1028 V against 0.1098 V), about 5% of copy error. At the slow corner the same gap was 4.3 mV.

The cascode of the 1:30 copy was 100 um wide, so its VSG at 200 uA left its gate near 0.15 V at cold. The amplifier's output NMOS mirror (30/6) sat near 0.88 V on its diode side and was pushed into triode on its output side, which cost both gain and a large systematic offset.

We widened the cascode to 400 um (well at source), which lifts its gate to 0.28 V at cold, and widened the output mirror to 120/6 so that it runs in weak inversion with a low VDSsat. The cold gap fell to 1.2 mV and the loop gain rose to 45 dB. The compensation capacitor went from 2 pF to 3 pF to keep the phase margin above 45 degrees at the fast corner (44.8 degrees with 2 pF).
