sized readout column supply current under mismatch
* ----------------------------------------------------------------------------
* mismatch.sp : column supply current over 100 seeds
* ----------------------------------------------------------------------------

* checks/sizing_deck.py writes params.spice (the sizing, with fd_hold and
* pd_hold, the dark FD level and the barrier from the corner deck) and
* corner.spice (kit section tt_mm, temperature and M7) into the run folder,
* the deck's working folder.
.include params.spice
.include corner.spice
.include column.spice

.control
let samples = 100

* The kit draws its mismatch when the netlist is read, so mc_source reads
* it again for the nominal point and for every sample.

* nominal
alterparam mismatch_factor=0
mc_source
op
let idd = -(i(VDD) + i(VRST))
echo "idd_nominal_a    = $&idd"

* samples
setplot new
set results = $curplot
let idd = vector(samples)
let sample = 0

* One seed for each sample, so any sample can be run again on its own.
alterparam mismatch_factor=1
dowhile sample < samples
  let seed = sample + 1
  setseed $&seed
  mc_source
  op
  let idd_now = -(i(VDD) + i(VRST))
  set idd_text = "$&idd_now"
  setplot $results
  let idd[sample] = $idd_text
  echo "sample $&seed idd_a $idd_text"
  let sample = sample + 1
end

* statistics
let idd_mean = mean(idd)
let idd_sigma = sqrt(mean((idd - idd_mean)^2) * samples / (samples - 1))
echo "mc_samples       = $&samples"
echo "idd_mean_a       = $&idd_mean"
echo "idd_sigma_a      = $&idd_sigma"
.endc

.end
