"""Our own Monte Carlo driver: per-device mismatch draws from the kit's sigmas, applied through a wrapper subcircuit."""
