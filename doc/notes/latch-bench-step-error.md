# Latch bench: decisions scattered by the time step

The first latch bench ran at ngspice's default reltol of 1e-3. Over the fine ramp at tt,
without mismatch, CMP changed back and forth a dozen times between -1 mV and +1.4 mV at
the latch inputs, and it read low at +1.4 mV (build/latch-base, first run). The
StrongARM's own setb and resetb showed the same pattern, so the bench's reading of CMP
was not at fault.

Cause: with reltol at 1e-3 the truncation error allowed on the 1.8 V nodes is close to
2 mV, which is larger than the input being resolved. The regeneration then starts from
an error of the time step and not from the input.

Fix: the deck sets reltol to 1e-5 and vntol to 1e-8. Every decision of the same run was
then monotonic in the input, and 1e-6 moved the trip by under 1 uV. The same
two passes took 50 s of CPU in place of 31 s.

A second trap in the same deck: in the control language `let c = v > x` writes the
vector to a file named x, since `>` redirects the output. The comparisons use `gt` and
`lt`.
