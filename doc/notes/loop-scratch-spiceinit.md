# Loop bench: scratch runs need signoff's ngspice settings

signoff runs every deck with a `.spiceinit` that sets `ngbehavior=hsa`, `ng_nomodcheck`, `norefvalue` and
`numdgt=10`. A copy of the loop bench's tuning deck (fast, code 5, middle tap, from the CI run of commit
3514202) run by hand without that file read 3.9657 GHz over 13 to 16 ns, where signoff's own run of the same
deck had read 3.9913 GHz. With a `.spiceinit` of those lines in `$HOME` the hand run read 3.9913 GHz again.

The first free runs of the model comparison were made by hand without it and gave an oscillator 25 MHz
slow, so they were discarded. A scratch deck that includes the signoff header must run with the same
settings, for example with `HOME` pointing at a folder that holds such a `.spiceinit`.
