* ----------------------------------------------------------------------------
* noise_control.spice : integrated output noise with the FD floating
* ----------------------------------------------------------------------------

* Included by the noise benches after held.spice, whose levels it reads.
* Figure:
*   out_uvrms  noise at the column line from 1 kHz to 100 MHz, row 0
*              selected, the FD floating at its dark level, CS closed

.param long = 0
.csparam points = {long > 0 ? 100 : 20}

.control
alter VHOLD dc = $reset_text
noise v(col) IINJ dec $&points 1k 100meg
let out_uvrms = 1e6 * onoise_total
echo "out_uvrms       = $&out_uvrms"
.endc
