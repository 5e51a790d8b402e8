# Design failures

Each failure met while building Bectra: what failed, its cause, its fix. Figures name the run that
showed them (bench and corner; all schematic-level unless marked).

