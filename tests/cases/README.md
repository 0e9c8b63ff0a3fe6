# Test cases

- rc_step.sp is an RC step with no PDK models. The raw file tests run it through ngspice and read the binary and ASCII files it writes.
- model_cases.sv holds block cases of the analog models, one a run chosen by +case, for tests/test_model_sv.py.
