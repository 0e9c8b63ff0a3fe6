"""Bench support for the piafrac synthesizer: ngspice runs and the measurements made on them."""
