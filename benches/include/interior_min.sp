* The least of the sweep's interior minima: points lower than both
* neighbours, so the ends of the sweep, where the DC blocks make either port
* nearly all-reflecting, never count. It reads edwards and frequency and
* sets interior_found, interior_min and interior_ghz.
let interior_found = 0
let interior_min = 0
let interior_ghz = 0
let point = 1
while point lt length(edwards) - 1
  if edwards[point] le edwards[point - 1] and edwards[point] le edwards[point + 1]
    if interior_found eq 0 or edwards[point] lt interior_min
      let interior_min = edwards[point]
      let interior_ghz = real(frequency[point])/1e9
      let interior_found = 1
    end
  end
  let point = point + 1
end
