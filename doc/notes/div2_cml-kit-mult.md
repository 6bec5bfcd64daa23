# div2_cml: `mult=` on a kit transistor does not scale its current

We first meant to build the 0.6 to 1 mA CML tails as unit devices with the kit's `mult=`. An operating-point run at tt with four nfet_01v8 devices at l = 0.5, drain at 1.8 V and gate at 1.0 V showed that it does nothing in this release:

| Instance | Drain current |
|---|---|
| w=10 nf=1 | 381 uA |
| w=10 nf=2 | 365 uA |
| w=5 nf=1 mult=2 | 183 uA |
| w=5 nf=1 | 183 uA |

The kit's transistor subcircuits take `mult` as a parameter but use it only in the mismatch terms, so the inner device keeps a multiplicity of one. `w` is the total width, split over `nf` fingers.

Every wide device in div2_cml, div2_tspc and div8 is therefore written as one instance with its total `w` and a finger count, and the junction areas are given for the whole device. The run was a scratch operating-point deck.
