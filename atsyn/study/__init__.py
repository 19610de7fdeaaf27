"""Studies that set our cells against the kit and against each other."""
