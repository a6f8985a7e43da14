Deep n-well diodes
==================

Failure
-------

With the kit's pw2dn diodes (vw and vy to vq) and ps2dn diode (vss to vq)
instantiated in hutir_vref, the power-up transient at tt stopped with
"timestep too small" in the first microseconds of the supply ramp, and a
variant with gear integration crawled at steps near 1e-16 s. The same deck
without the three diodes ran to 8 ms in under a minute.

Cause
-----

Not settled. The p-wells rise ahead of vq during the ramp, so both pw2dn
diodes are forward-biased while the injectors act, and ngspice also warns
that the diodes' IKR is too small and disables it.

Status
------

The diodes are left out of the netlist, and their leakage on vw (design
review finding 5) is not simulated. The item stays on the pending list
until the diodes run in the transient or are replaced by an equivalent the
simulator handles.
