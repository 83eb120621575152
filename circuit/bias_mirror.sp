.subckt bias_mirror vcc vdd vss iref vgref idac feed pd vrep vref ready

* REFERENCE GROUP
xreference0 idac idac vss vss npn13G2 nx=1 ; 8 x 94 uA, one eighth of the array
xreference1 idac idac vss vss npn13G2 nx=1
xreference2 idac idac vss vss npn13G2 nx=1
xreference3 idac idac vss vss npn13G2 nx=1
xreference4 idac idac vss vss npn13G2 nx=1
xreference5 idac idac vss vss npn13G2 nx=1
xreference6 idac idac vss vss npn13G2 nx=1
xreference7 idac idac vss vss npn13G2 nx=1

* BASE FEEDS
* The replica's feed switch cannot be made small against its 1.6 kohm at
* cold, so the array's feed carries an identical always-on copy of it and
* both bases see the same drop.
* The array's path matches the replica's but also passes the RF path's
* 30 ohm damping resistor and choke, so it carries about 30 ohm more.
* That equals the reference group's 1/gm, so the array current sags by
* as much as it rises when the replica's base current leaves the reference
* node at power-down, and both terms scale with 1/beta.
xfeeddummy narray vss idac idac sg13_hv_pmos w=1600u l=0.45u as=544p ad=544p ps=3200.68u pd=3200.68u ; twin of feed switch
xfeedarray narray feed vss rppd w=4u l=1.3u ; 100 ohm, twin of xfeedreplica
xfeedswitch nreplica pd idac idac sg13_hv_pmos w=1600u l=0.45u as=544p ad=544p ps=3200.68u pd=3200.68u ; about 100 ohm at cold
xfeedreplica nreplica rbase vss rppd w=4u l=1.3u ; 100 ohm
xbaseoff rbase pd vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; holds replica off

* REPLICA
xreplica00 collector rbase vss vss npn13G2 nx=1 ; full copy of the array, 64 draws
xreplica01 collector rbase vss vss npn13G2 nx=1
xreplica02 collector rbase vss vss npn13G2 nx=1
xreplica03 collector rbase vss vss npn13G2 nx=1
xreplica04 collector rbase vss vss npn13G2 nx=1
xreplica05 collector rbase vss vss npn13G2 nx=1
xreplica06 collector rbase vss vss npn13G2 nx=1
xreplica07 collector rbase vss vss npn13G2 nx=1
xreplica08 collector rbase vss vss npn13G2 nx=1
xreplica09 collector rbase vss vss npn13G2 nx=1
xreplica10 collector rbase vss vss npn13G2 nx=1
xreplica11 collector rbase vss vss npn13G2 nx=1
xreplica12 collector rbase vss vss npn13G2 nx=1
xreplica13 collector rbase vss vss npn13G2 nx=1
xreplica14 collector rbase vss vss npn13G2 nx=1
xreplica15 collector rbase vss vss npn13G2 nx=1
xreplica16 collector rbase vss vss npn13G2 nx=1
xreplica17 collector rbase vss vss npn13G2 nx=1
xreplica18 collector rbase vss vss npn13G2 nx=1
xreplica19 collector rbase vss vss npn13G2 nx=1
xreplica20 collector rbase vss vss npn13G2 nx=1
xreplica21 collector rbase vss vss npn13G2 nx=1
xreplica22 collector rbase vss vss npn13G2 nx=1
xreplica23 collector rbase vss vss npn13G2 nx=1
xreplica24 collector rbase vss vss npn13G2 nx=1
xreplica25 collector rbase vss vss npn13G2 nx=1
xreplica26 collector rbase vss vss npn13G2 nx=1
xreplica27 collector rbase vss vss npn13G2 nx=1
xreplica28 collector rbase vss vss npn13G2 nx=1
xreplica29 collector rbase vss vss npn13G2 nx=1
xreplica30 collector rbase vss vss npn13G2 nx=1
xreplica31 collector rbase vss vss npn13G2 nx=1
xreplica32 collector rbase vss vss npn13G2 nx=1
xreplica33 collector rbase vss vss npn13G2 nx=1
xreplica34 collector rbase vss vss npn13G2 nx=1
xreplica35 collector rbase vss vss npn13G2 nx=1
xreplica36 collector rbase vss vss npn13G2 nx=1
xreplica37 collector rbase vss vss npn13G2 nx=1
xreplica38 collector rbase vss vss npn13G2 nx=1
xreplica39 collector rbase vss vss npn13G2 nx=1
xreplica40 collector rbase vss vss npn13G2 nx=1
xreplica41 collector rbase vss vss npn13G2 nx=1
xreplica42 collector rbase vss vss npn13G2 nx=1
xreplica43 collector rbase vss vss npn13G2 nx=1
xreplica44 collector rbase vss vss npn13G2 nx=1
xreplica45 collector rbase vss vss npn13G2 nx=1
xreplica46 collector rbase vss vss npn13G2 nx=1
xreplica47 collector rbase vss vss npn13G2 nx=1
xreplica48 collector rbase vss vss npn13G2 nx=1
xreplica49 collector rbase vss vss npn13G2 nx=1
xreplica50 collector rbase vss vss npn13G2 nx=1
xreplica51 collector rbase vss vss npn13G2 nx=1
xreplica52 collector rbase vss vss npn13G2 nx=1
xreplica53 collector rbase vss vss npn13G2 nx=1
xreplica54 collector rbase vss vss npn13G2 nx=1
xreplica55 collector rbase vss vss npn13G2 nx=1
xreplica56 collector rbase vss vss npn13G2 nx=1
xreplica57 collector rbase vss vss npn13G2 nx=1
xreplica58 collector rbase vss vss npn13G2 nx=1
xreplica59 collector rbase vss vss npn13G2 nx=1
xreplica60 collector rbase vss vss npn13G2 nx=1
xreplica61 collector rbase vss vss npn13G2 nx=1
xreplica62 collector rbase vss vss npn13G2 nx=1
xreplica63 collector rbase vss vss npn13G2 nx=1

* SENSE DEVICE AND COPY
* The kit draws a length error of 3 nm for each instance whatever its m,
* 0.6% of the current at L = 0.5u, so the sense device is 180 instances and
* the copy 6 of one 28u element, and both errors average down.
xsense000 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u ; 6 mA at 0.1 V, gate 0.27 V cold
xsense001 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense002 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense003 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense004 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense005 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense006 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense007 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense008 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense009 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense010 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense011 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense012 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense013 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense014 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense015 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense016 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense017 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense018 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense019 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense020 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense021 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense022 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense023 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense024 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense025 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense026 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense027 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense028 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense029 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense030 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense031 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense032 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense033 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense034 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense035 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense036 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense037 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense038 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense039 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense040 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense041 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense042 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense043 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense044 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense045 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense046 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense047 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense048 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense049 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense050 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense051 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense052 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense053 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense054 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense055 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense056 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense057 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense058 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense059 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense060 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense061 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense062 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense063 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense064 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense065 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense066 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense067 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense068 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense069 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense070 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense071 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense072 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense073 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense074 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense075 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense076 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense077 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense078 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense079 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense080 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense081 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense082 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense083 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense084 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense085 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense086 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense087 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense088 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense089 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense090 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense091 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense092 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense093 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense094 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense095 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense096 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense097 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense098 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense099 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense100 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense101 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense102 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense103 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense104 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense105 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense106 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense107 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense108 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense109 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense110 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense111 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense112 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense113 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense114 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense115 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense116 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense117 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense118 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense119 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense120 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense121 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense122 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense123 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense124 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense125 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense126 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense127 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense128 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense129 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense130 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense131 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense132 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense133 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense134 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense135 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense136 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense137 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense138 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense139 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense140 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense141 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense142 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense143 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense144 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense145 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense146 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense147 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense148 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense149 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense150 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense151 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense152 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense153 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense154 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense155 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense156 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense157 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense158 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense159 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense160 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense161 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense162 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense163 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense164 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense165 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense166 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense167 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense168 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense169 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense170 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense171 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense172 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense173 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense174 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense175 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense176 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense177 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense178 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xsense179 collector sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xcopy0 cdrain sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u ; one thirtieth, 200 uA
xcopy1 cdrain sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xcopy2 cdrain sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xcopy3 cdrain sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xcopy4 cdrain sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xcopy5 cdrain sgate vcc vcc sg13_hv_pmos w=28u l=0.5u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xcascode vrep cgate cdrain cdrain sg13_hv_pmos w=400u l=0.5u as=136p ad=136p ps=800.68u pd=800.68u ; low vsg lifts cgate at cold
* R_rep is 0.6% longer than an R_ref unit, so the comparator balances 0.6%
* below 6 mA. That cancels the mean over the corners of the rise in the array
* current when the replica's base current leaves the reference node at PD.
xrrep vrep vss vss rppd w=6u l=34.2u ; 1.5 kohm, 0.3 V at 200 uA

* REFERENCE DIODE
* The diode and its copy below are eight 35u/2u fingers each, drawn in one
* row about a common centre. They run at the current density of the DAC's
* 10u/2u elements, so the unit-to-IREF ratio follows process and temperature.
* Its drain sits one cascode VSG above ground and the copy uses the same
* cascode, so both see the same VSD.
xpin iref vgref vss rppd w=1u l=1.65u ; 500 ohm pin isolation
xdiode0 diodedrain vgref vcc vcc sg13_hv_pmos w=35u l=2u as=11.9p ad=11.9p ps=70.68u pd=70.68u ; eight fingers, 280u against the copy
xdiode1 diodedrain vgref vcc vcc sg13_hv_pmos w=35u l=2u as=11.9p ad=11.9p ps=70.68u pd=70.68u
xdiode2 diodedrain vgref vcc vcc sg13_hv_pmos w=35u l=2u as=11.9p ad=11.9p ps=70.68u pd=70.68u
xdiode3 diodedrain vgref vcc vcc sg13_hv_pmos w=35u l=2u as=11.9p ad=11.9p ps=70.68u pd=70.68u
xdiode4 diodedrain vgref vcc vcc sg13_hv_pmos w=35u l=2u as=11.9p ad=11.9p ps=70.68u pd=70.68u
xdiode5 diodedrain vgref vcc vcc sg13_hv_pmos w=35u l=2u as=11.9p ad=11.9p ps=70.68u pd=70.68u
xdiode6 diodedrain vgref vcc vcc sg13_hv_pmos w=35u l=2u as=11.9p ad=11.9p ps=70.68u pd=70.68u
xdiode7 diodedrain vgref vcc vcc sg13_hv_pmos w=35u l=2u as=11.9p ad=11.9p ps=70.68u pd=70.68u
xdiodecascode vgref vss diodedrain diodedrain sg13_hv_pmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u ; gate at ground, sets the VSD

* REFERENCE BRANCH
xrefcopy0 refdrain pgate vcc vcc sg13_hv_pmos w=35u l=2u as=11.9p ad=11.9p ps=70.68u pd=70.68u ; twin of the IREF diode, 50 uA
xrefcopy1 refdrain pgate vcc vcc sg13_hv_pmos w=35u l=2u as=11.9p ad=11.9p ps=70.68u pd=70.68u
xrefcopy2 refdrain pgate vcc vcc sg13_hv_pmos w=35u l=2u as=11.9p ad=11.9p ps=70.68u pd=70.68u
xrefcopy3 refdrain pgate vcc vcc sg13_hv_pmos w=35u l=2u as=11.9p ad=11.9p ps=70.68u pd=70.68u
xrefcopy4 refdrain pgate vcc vcc sg13_hv_pmos w=35u l=2u as=11.9p ad=11.9p ps=70.68u pd=70.68u
xrefcopy5 refdrain pgate vcc vcc sg13_hv_pmos w=35u l=2u as=11.9p ad=11.9p ps=70.68u pd=70.68u
xrefcopy6 refdrain pgate vcc vcc sg13_hv_pmos w=35u l=2u as=11.9p ad=11.9p ps=70.68u pd=70.68u
xrefcopy7 refdrain pgate vcc vcc sg13_hv_pmos w=35u l=2u as=11.9p ad=11.9p ps=70.68u pd=70.68u
xrefcascode vref vss refdrain refdrain sg13_hv_pmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u ; twin of the diode's cascode, same VSD
xrref1 vref rref1 vss rppd w=6u l=34u ; four units in series, 6 kohm
xrref2 rref1 rref2 vss rppd w=6u l=34u
xrref3 rref2 rref3 vss rppd w=6u l=34u
xrref4 rref3 vss vss rppd w=6u l=34u

* POWER DOWN
xpdinvp pdb pd vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
xpdinvn pdb pd vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xgatepassn pgate pdb vgref vss sg13_hv_nmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; pgate follows vgref within 10 ns
xgatepassp pgate pd vgref vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate only, no dc
xgateoff pgate pdb vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copies off
xsenseoff sgate pdb vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sense device off
xcascodeoff cgate pdb vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cascode off
xcollectoroff collector pdb vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; collector not left floating
xcopyoff cdrain pdb vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copy drain not left floating
xbiasoff nbias pd vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sinks off
xsourceoff sourcebias pdb vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; folding sources off
xfoldoff foldbias pdb vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; folding sources off

* BIASES
xbiasfeed nbias pgate vcc vcc sg13_hv_pmos w=10u l=2u m=8 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; eight diode elements, 14 uA
xbiasdiode nbias nbias vss vss sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; sink reference
xcascodebias vcasp vcasp vcc vcc sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; narrow, high vsg
xcascodesink vcasp nbias vss vss sg13_hv_nmos w=10u l=8u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; about 4 uA
xtarget vcc vtarget vss rppd w=1u l=23.8u ; 6.25 kohm, 0.1 V at 16 uA
xtargetsink vtarget nbias vss vss sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 16 uA

* SENSE AMPLIFIER
* Each amplifier input is taken through about 270 ohm. The gates draw no
* current, so the resistors add no offset, and they give the loop bench a
* series element at which to insert its probe.
* Six times the first cut's current, so that the loop settles a code step in
* half a decision's wait against the sense device's 12 pF of gate.
xsenseinput collector senseinput vss rppd w=1u l=0.9u ; 270 ohm, probe point
xtail1 tail1 nbias vss vss sg13_hv_nmos w=10u l=2u m=6 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 96 uA
xinput1a fold1a senseinput tail1 vss sg13_hv_nmos w=20u l=2u m=6 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; near weak inversion
xinput1b fold1b vtarget tail1 vss sg13_hv_nmos w=20u l=2u m=6 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; near weak inversion
xfoldsink foldbias nbias vss vss sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 16 uA
xfoldbias foldbias foldbias vcc vcc sg13_hv_pmos w=50u l=1u as=17p ad=17p ps=100.68u pd=100.68u ; keeps these gates off vgref
xsource1a fold1a foldbias vcc vcc sg13_hv_pmos w=50u l=1u m=6 as=17p ad=17p ps=100.68u pd=100.68u ; 96 uA
xsource1b fold1b foldbias vcc vcc sg13_hv_pmos w=50u l=1u m=6 as=17p ad=17p ps=100.68u pd=100.68u ; 96 uA
xfold1a mirror1 vcasp fold1a fold1a sg13_hv_pmos w=50u l=0.5u m=6 as=17p ad=17p ps=100.68u pd=100.68u ; low vsg, well at source
xfold1b sgate vcasp fold1b fold1b sg13_hv_pmos w=50u l=0.5u m=6 as=17p ad=17p ps=100.68u pd=100.68u ; low vsg, well at source
xmirror1a mirror1 mirror1 vss vss sg13_hv_nmos w=20u l=4u m=6 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; low vdsat for output swing
xmirror1b sgate mirror1 vss vss sg13_hv_nmos w=20u l=4u m=6 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; low vdsat for output swing

* CASCODE AMPLIFIER
* Its offset moves the copy's VSD, 0.8% per mV. The input pair is large and
* near weak inversion and the folding sources run in strong inversion, so
* that their mismatch refers to the input at about 0.3 mV sigma in all.
* xmatch takes its gate from the held collector, one cascode VSG above the
* output, so the mirror's diode side sits at the output's VDS at every corner
* and the mirror adds no systematic offset.
xreferenceinput collector referenceinput vss rppd w=1u l=0.9u ; 270 ohm, twin of copyinput
xcopyinput cdrain copyinput vss rppd w=1u l=0.9u ; 270 ohm, probe point
xtail2 tail2 nbias vss vss sg13_hv_nmos w=10u l=2u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 32 uA
xinput2a fold2a referenceinput tail2 vss sg13_hv_nmos w=200u l=10u as=68p ad=68p ps=400.68u pd=400.68u ; 0.16 mV sigma each
xinput2b fold2b copyinput tail2 vss sg13_hv_nmos w=200u l=10u as=68p ad=68p ps=400.68u pd=400.68u ; 0.16 mV sigma each
xsourcesink sourcebias nbias vss vss sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 16 uA
xsourcebias sourcebias sourcebias vcc vcc sg13_hv_pmos w=40u l=5u m=2 as=13.6p ad=13.6p ps=80.68u pd=80.68u ; strong inversion
xsource2a fold2a sourcebias vcc vcc sg13_hv_pmos w=40u l=5u m=3 as=13.6p ad=13.6p ps=80.68u pd=80.68u ; 24 uA, low gm
xsource2b fold2b sourcebias vcc vcc sg13_hv_pmos w=40u l=5u m=3 as=13.6p ad=13.6p ps=80.68u pd=80.68u ; 24 uA, low gm
xfold2a mirror2 vcasp fold2a fold2a sg13_hv_pmos w=50u l=0.5u as=17p ad=17p ps=100.68u pd=100.68u ; low vsg, well at source
xfold2b cgate vcasp fold2b fold2b sg13_hv_pmos w=50u l=0.5u as=17p ad=17p ps=100.68u pd=100.68u ; low vsg, well at source
xmatch mirror2 referenceinput mirrordrain vss sg13_hv_nmos w=60u l=4u as=20.4p ad=20.4p ps=120.68u pd=120.68u ; VGS near the cascode's VSG
xmirror2a mirrordrain mirror2 vss vss sg13_hv_nmos w=30u l=6u as=10.2p ad=10.2p ps=60.68u pd=60.68u ; 8 uA, small gate keeps its pole near 10 MHz
xmirror2b cgate mirror2 vss vss sg13_hv_nmos w=30u l=6u as=10.2p ad=10.2p ps=60.68u pd=60.68u ; 8 uA, small gate keeps its pole near 10 MHz
xcompensation cgate vss cap_cmim w=50u l=50u ; 3.7 pF dominant pole

* READY
xreadycopy detect vgref vcc vcc sg13_hv_pmos w=4u l=1u m=6 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; about 8 uA, 0.8 V on the pull-down
xreadypull0 detect ready1 vss rppd w=0.5u l=25u ; eight in series, 104 kohm, trips near half
xreadypull1 ready1 ready2 vss rppd w=0.5u l=25u
xreadypull2 ready2 ready3 vss rppd w=0.5u l=25u
xreadypull3 ready3 ready4 vss rppd w=0.5u l=25u
xreadypull4 ready4 ready5 vss rppd w=0.5u l=25u
xreadypull5 ready5 ready6 vss rppd w=0.5u l=25u
xreadypull6 ready6 ready7 vss rppd w=0.5u l=25u
xreadypull7 ready7 vss vss rppd w=0.5u l=25u
xreadyinvp detectb detect vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
xreadyinvn detectb detect vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xrestorep restored detectb vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
xrestoren restored detectb vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
* Two stages on vdd follow a node that is high only while vcc is up and IREF
* flows, so READY reads low with vcc absent whatever vdd does.
xreadybp readyb restored vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
xreadybn readyb restored vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xreadyp ready readyb vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; vdd level driver
xreadyn ready readyb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; vdd level driver

.ends bias_mirror
