"""Measurements that turn the benches' ngspice output into the figures of the specification rows."""
