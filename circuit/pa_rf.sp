.subckt pa_rf rfin rfout vcc vss feed
* RF PATH
xin rfin base vss pa_input
xarray collector base emitter vss pa_array
xout col rfout rail vss pa_output

* NEUTRALISATION
* A shunt coil from collector to base tunes out the collector-base capacitance
* (about 112 fF) near 27 GHz, which raises the stage's stable gain and keeps the
* base feedback off the collector load.
xcneutral base neutral cap_cmim w=51.7u l=51.7u  ; DC block, 4.0 pF, series resonance near 4 GHz
xrneutral neutral neutral_coil vss rppd w=50u l=0.5u  ; 4 ohm, damps the feedback tank below the band
xlneutral neutral_coil collector coil l=367p  ; with the DC block, resonates Cbc at 27 GHz

* BIAS FEED
* The feed end of the choke is held at RF ground. Without it the reference
* diodes see the base swing, rectify it and pull the bias down.
xcbypass feed vss cap_cmim w=116u l=116u  ; 20 pF, RF ground at the feed down to 1 GHz
xchoke feed choke coil l=400p  ; 68 ohm at 27 GHz against a few ohms at the base
xrchoke choke base vss rppd w=6.7u l=0.5u  ; 30 ohm, damps the base below the band

* VCC PIN
* The rail is damped below the band, since an undamped decoupling capacitor
* leaves the collector an inductive load near 17 GHz and, behind a package
* lead, a rail resonance near 1 GHz.
xsupply vcc rail coil l=100p  ; supply strap from the VCC pin
xcd rail vss cap_cmim w=45.6u l=45.6u  ; 3.1 pF, ground for L2 and C1 at f0
xrd rail damp vss rppd w=40u l=0.5u  ; 5 ohm, damps the rail below the band
xcdd1 damp vss cap_cmim w=100u l=100u  ; 15 pF, carries the damping current
xcdd2 damp vss cap_cmim w=100u l=100u  ; 15 pF

* INTERCONNECT ESTIMATES
* Emitter strap of the 64 cells to the ground plane through a via field, about 5 pH
xemitter emitter vss coil l=5p
* Collector bus to the first coil, a short wide top-metal strap, about 10 pH
xlead collector col coil l=10p
xwout rfout vss cparasitic c=20f  ; output line and pad
.ends pa_rf
