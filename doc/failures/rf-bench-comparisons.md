# Comparisons in the RF benches read as file redirections

Seen in the zload bench at every corner: the run folders held a file named `below`, and the first maximum above 35 GHz was reported at 35.25 GHz, the first point searched, where |Z| is falling.

Cause: in an ngspice control script, `>` and `<` in a `let` line are taken as output and input redirection, so `let peak = here > below & here >= above` wrote a file and left a wrong value. `&` and `|` also bind tighter than the comparisons, so lines such as `if found = 0 & gain_db[level] <= target` in psweep and the measure check in pae could test the wrong thing.

Fix: zload, sparams, pae and psweep now use the keyword operators (`gt`, `ge`, `lt`, `le`, `eq`, `and`, `or`) throughout. The extrema that the zload bench printed before the fix are void. The ratios and impedances at f0, 2f0 and 3f0 never went through a comparison and stand. The psweep OP1dB of the first runs is void as well.
