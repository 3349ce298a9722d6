# Model harness: the tie case's sequence would not compile in Icarus

**Seen.** The first parser of the tie case's `+seq=P@T,...` (benches/sv/
hipq_cases.svh) stopped iverilog 13.0: "Method getc is not a string
method", then "Method atobin is not a string method", then "Data types
string and bool of ternary do not match" for `cond ? s.substr(...) : ""`.

**Cause.** Icarus implements part of the string class: no `getc` and no
`atobin`, and a string literal in a conditional is taken as a bit vector.
`atoreal` is there but reads "12x" as 12 and "3e2" as 300 without a word.

**Fix.** Characters are read as `s[i]`, pre is compared with the four
literals "00" to "11", the conditionals became if statements, and each time
is checked to hold digits and one point before `atoreal` reads it. A
garbled change, a falling time or a missing `+pre` or `+t_end_ns` stops the
run (tests/test_model_fit.py, test_garbled_tie_sequence_stops).
