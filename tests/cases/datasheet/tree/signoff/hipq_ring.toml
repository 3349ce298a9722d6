# A made-up configuration of the drawn ring for the datasheet's tests.
include = "signoff/hipq_ring.limits.toml"
