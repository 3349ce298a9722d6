A made-up signoff run for tests/test_datasheet.py, written by hand in the
layout that `signoff run` leaves: tree/ is committed into a scratch git
repository (its configuration has three quadrature samples, not 30), and
run/ stands for build/signoff (hipq and hipq_ring: values.csv, report.json
and the benches' logs that the datasheet reads). The figures echo a real
run's where that helps reading, and the other corners' power by block and
first pump pulses are invented.
