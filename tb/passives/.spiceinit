* ----------------------------------------------------------------------------
* .spiceinit : ngspice settings for the passive decks
* ----------------------------------------------------------------------------

set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
