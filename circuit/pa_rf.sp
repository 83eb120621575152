.subckt pa_rf rfin rfout vcc vss feed
* RF PATH
xin rfin base vss pa_input
xarray collector base emitter vss pa_array
xout col rfout vcc vss pa_output

* NEUTRALISATION
* A shunt coil from collector to base tunes out the collector-base capacitance
* (about 112 fF) near 27 GHz, which raises the stage's stable gain and keeps the
* base feedback off the collector load.
xcneutral base neutral cap_cmim w=51.7u l=51.7u  ; DC block, 4.0 pF, series resonance near 4 GHz
xlneutral neutral collector coil l=367p  ; with the DC block, resonates Cbc at 27 GHz

* BIAS FEED
* The feed end of the choke is held at RF ground. Without it the reference
* diodes see the base swing, rectify it and pull the bias down.
xcbypass feed vss cap_cmim w=45u l=45u  ; 3 pF, RF ground at the feed
xchoke feed choke coil l=400p  ; 68 ohm at 27 GHz against a few ohms at the base
xrchoke choke base vss rppd w=4u l=0.5u  ; 50 ohm, damps the choke below the band

* INTERCONNECT ESTIMATES
* Emitter strap of the 64 cells to the ground plane through a via field, about 5 pH
xemitter emitter vss coil l=5p
* Collector bus to the first coil, a short wide top-metal strap, about 10 pH
xlead collector col coil l=10p
xwcollector collector vss cparasitic c=20f  ; collector bus over the array
xwbase base vss cparasitic c=20f  ; base bus over the array
xwout rfout vss cparasitic c=20f  ; output line and pad
.ends pa_rf
