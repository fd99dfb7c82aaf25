"""Measurements on ngspice records of jolt-trickle benches."""
