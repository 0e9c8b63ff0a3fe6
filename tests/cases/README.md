# Test cases

- rc_step.sp is an RC step with no PDK models. The raw file tests run it through ngspice and read the binary and ASCII files it writes.
