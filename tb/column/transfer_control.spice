* ----------------------------------------------------------------------------
* transfer_control.spice : frames, their samples and the held read's noise
* ----------------------------------------------------------------------------

* Included by the transfer benches after read_sequence.spice. Writes
* transfer_frames.txt in the run's folder for tb/column/transfer_post.py.

.control

* ----------------------------------------------------------------------------
* Frames
* ----------------------------------------------------------------------------

tran 1n $&t_stop 0 10n
let hold_current = vecmax(abs(i(VHOLD)))
let hold_fa = 1e15 * hold_current
echo "hold_current_fa = $&hold_fa"
if hold_current > hold_limit
  echo "error: the hold branch carried $&hold_current A during the transient, above 1 pA"
  quit 1
end

let at_dark = t_sub + t_reset_level
let at_barrier = t_sub + t_barrier
meas tran fd_dark find v(xdut.xp0.fd) at=$&at_dark
meas tran pd_barrier find v(xdut.xp0.pd) at=$&at_barrier
set dark_text = "$&fd_dark"
set barrier_text = "$&pd_barrier"
echo "fd_dark_v       = $dark_text"
echo "pd_barrier_v    = $barrier_text"

echo "* transfer_frames.txt : samples of each sub-frame, written by transfer.sp" > transfer_frames.txt
echo "electrons_step $&electrons_step" >> transfer_frames.txt
echo "frames $&frames" >> transfer_frames.txt
let n_sub = 2 * frames + 1
let j = 0
while j < n_sub
  let at_cds = j * t_sub + t_cds
  let at_reset = j * t_sub + t_reset_level
  let at_settled = j * t_sub + t_settled
  let at_before = at_settled - 50n
  meas tran s_vr find v(vr) at=$&at_cds
  meas tran s_vs find v(vs) at=$&at_cds
  meas tran s_fd find v(xdut.xp0.fd) at=$&at_reset
  meas tran s_col find v(col) at=$&at_settled
  meas tran s_before find v(col) at=$&at_before
  echo "sub $&j $&s_vr $&s_vs $&s_fd $&s_col $&s_before" >> transfer_frames.txt
  let j = j + 1
end

* ----------------------------------------------------------------------------
* Noise of the held read
* ----------------------------------------------------------------------------

alter VHOLD dc = $dark_text
alter VPDHOLD dc = $barrier_text
noise v(col) IINJ dec 20 1k 100meg
let noise_uvrms = 1e6 * onoise_total
echo "noise_uvrms $&noise_uvrms" >> transfer_frames.txt
echo "end" >> transfer_frames.txt
.endc
