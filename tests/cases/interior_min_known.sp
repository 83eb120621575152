interior_min: known answers of the interior minimum pick
* A resistor and its operating point, since ngspice in batch mode fails a
* deck without a circuit or an analysis
rdummy 1 0 1k
.control
op

* TWO INTERIOR MINIMA, EDGES LOWER
* Falling toward both ends, with dips of 1.08 at 4 GHz and 1.05 at 7 GHz
compose frequency values 1e9 2e9 3e9 4e9 5e9 6e9 7e9 8e9 9e9
compose edwards values 1.001 1.2 1.1 1.08 1.3 1.2 1.05 1.1 1.002
.include benches/include/interior_min.sp
echo "later_min = $&interior_min"
echo "later_ghz = $&interior_ghz"

* THE SAME DIPS IN THE OTHER ORDER
compose edwards values 1.001 1.2 1.1 1.05 1.3 1.2 1.08 1.1 1.002
.include benches/include/interior_min.sp
echo "earlier_min = $&interior_min"
echo "earlier_ghz = $&interior_ghz"

* MONOTONIC, NO INTERIOR MINIMUM
compose edwards values 1.001 1.01 1.02 1.03 1.04 1.05 1.06 1.07 1.08
.include benches/include/interior_min.sp
echo "monotonic_found = $&interior_found"
.endc
.end
