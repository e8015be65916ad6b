* ----------------------------------------------------------------------------
* .spiceinit : ngspice settings for the noise model's decks
* ----------------------------------------------------------------------------

set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
