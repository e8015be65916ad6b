{{title}}
* ----------------------------------------------------------------------------
* sweep.sp : gm/ID sweep of one nfet flavour at one corner
* ----------------------------------------------------------------------------

* ferry gmid fills in the names in double braces and runs the deck in a
* folder of its own, beside the cells it includes.

.lib {{library}} {{section}}
.temp {{temperature}}

* one finger of each width and length, as ferry build writes it
{{cells}}

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

* The bulk is ground. The control section moves the source to VSB, the gate
* to VSB + VGS and the drain to VSB + VDS.
VGATE    gate    0  dc 0  ac 1
VDRAIN   drain   0  dc 0
VSOURCE  source  0  dc 0

* ----------------------------------------------------------------------------
* Devices
* ----------------------------------------------------------------------------

* Each drain current flows through a sense source of its own. A CCVS of
* 1 Ohm on it turns the drain current noise into an output noise in V^2/Hz
* equal to it in A^2/Hz, and adds none of its own.
{{devices}}

.control
* The kit's channel thermal noise (tnoimod = 1 under BSIM4v5) turns negative
* in the native device's linear region at high VGS. sqrnoise keeps the
* densities in V^2/Hz, so that such a point is written as ngspice sums it
* rather than as the NaN of a square root.
set sqrnoise
set table = rows.txt
echo "# width_length_nm vds_v vsb_v vgs_v id gm gds gmbs cgg cgs cgd cgso cgdo cgbo vth vdsat sid_1k sid_1m" > $table

foreach vds {{vds}}
  foreach vsb {{vsb}}
    foreach vgs {{vgs}}
      let vgate = $vsb + $vgs
      let vdrain = $vsb + $vds
      alter VSOURCE dc = $vsb
      alter VGATE dc = $&vgate
      alter VDRAIN dc = $&vdrain

      * The noise analysis solves the operating point first, and the device
      * parameters are read from that point.
      foreach finger {{fingers}}
        noise v(sense{$finger}) VGATE lin 2 1k 1meg
        setplot noise1
        let sid_1k = onoise_spectrum[0]
        let sid_1m = onoise_spectrum[1]
        let id = @m.xf{$finger}.xm0.m{{model}}[id]
        let gm = @m.xf{$finger}.xm0.m{{model}}[gm]
        let gds = @m.xf{$finger}.xm0.m{{model}}[gds]
        let gmbs = @m.xf{$finger}.xm0.m{{model}}[gmbs]
        let cgg = @m.xf{$finger}.xm0.m{{model}}[cgg]
        let cgs = @m.xf{$finger}.xm0.m{{model}}[cgs]
        let cgd = @m.xf{$finger}.xm0.m{{model}}[cgd]
        let cgso = @m.xf{$finger}.xm0.m{{model}}[cgso]
        let cgdo = @m.xf{$finger}.xm0.m{{model}}[cgdo]
        let cgbo = @m.xf{$finger}.xm0.m{{model}}[cgbo]
        let vth = @m.xf{$finger}.xm0.m{{model}}[vth]
        let vdsat = @m.xf{$finger}.xm0.m{{model}}[vdsat]
        echo "row $finger $vds $vsb $vgs $&id $&gm $&gds $&gmbs $&cgg $&cgs $&cgd $&cgso $&cgdo $&cgbo $&vth $&vdsat $&sid_1k $&sid_1m" >> $table
        destroy all
      end
    end
  end
end

echo "end" >> $table
.endc

.end
