# Layout drawn by two make runs at once

`make sweep-supply` and `make crossings`, started two seconds apart after the layout
script had changed, both redrew the core. Each run's Magic wrote into the one folder
build/layout.new, and the second run's `rm -rf build/layout.new` removed the first
run's cells while its Magic was still reading them ("Cell lofic_core_p5 couldn't be
read"). The sweep stopped at its layout step; the crossings run went on with the GDS
of its own Magic run, which passed LVS (`signoff extract signoff/lofic_core.toml
lofic_core`).

## Fix

The layout rule now draws into a folder of its own made by `mktemp -d` under build/,
and moves it onto build/layout only when the GDS is there. Two `make layout` runs
started together in a copy of the tree each drew a whole GDS (258924 bytes, as a
single run gives), and the last one to finish stands. Runs that read the GDS still
never see it missing, as before.
