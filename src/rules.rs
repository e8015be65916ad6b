// ----------------------------------------------------------------------------
// rules.rs : SKY130 drawing rules used by the drawers, in nm
// ----------------------------------------------------------------------------

// Diffusion and tap
pub const DIFF_SPACE: i64        = 270;
pub const IMPLANT_ENCLOSURE: i64 = 125;
pub const IMPLANT_WIDTH: i64     = 380;
pub const LVTN_ENCLOSURE: i64    = 180;

// Thick oxide and the native marker
pub const HVI_ENCLOSURE: i64     = 185;
pub const HVNTM_ENCLOSURE: i64   = 185;
pub const NATIVE_ENCLOSURE: i64  = 100;

// Poly
pub const POLY_SPACE: i64        = 210;
pub const POLY_ENDCAP: i64       = 130;
pub const DIFF_EXTENSION: i64    = 250;

// Local interconnect contact
pub const LICON: i64             = 170;
pub const LICON_SPACE: i64       = 170;
pub const LICON_DIFF_END: i64    = 60;
pub const LICON_GATE_SPACE: i64  = 55;
pub const LICON_POLY_END: i64    = 80;
pub const LICON_POLY_SIDE: i64   = 50;
pub const POLY_LICON_DIFF: i64   = 190;
pub const LICON_TAP_END: i64     = 120;
pub const NPC_ENCLOSURE: i64     = 100;

// Local interconnect
pub const LI_WIDTH: i64          = 170;
pub const LI_SPACE: i64          = 170;
pub const LI_END: i64            = 80;
pub const LI_AREA: i64           = 56_100;

// Metal 1 contact and metal 1
pub const MCON: i64              = 170;
pub const MCON_SPACE: i64        = 190;
pub const MET1_SIDE: i64         = 30;
pub const MET1_END: i64          = 60;
pub const MET1_WIDTH: i64        = 140;
pub const MET1_SPACE: i64        = 140;
pub const MET1_AREA: i64         = 83_000;

// Metal 3, metal 4 and via 3
pub const VIA3: i64              = 200;
pub const VIA3_SPACE: i64        = 200;
pub const MET3_VIA3_END: i64     = 90;
pub const MET4_VIA3_SIDE: i64    = 65;
pub const MET4_WIDTH: i64        = 300;
pub const MET4_SPACE: i64        = 300;
pub const MET4_WIDE_SPACE: i64   = 400;

// MIM capacitor (capm)
pub const CAPM_WIDTH: i64        = 1000;
pub const CAPM_SPACE: i64        = 840;
pub const CAPM_MET3_SIDE: i64    = 140;
pub const CAPM_VIA3_SIDE: i64    = 140;
pub const CAPM_VIA3_SPACE: i64   = 140;

// res_high_po: contact slots, implants and markers
pub const RES_SLOT_WIDTH: i64    = 190;
pub const RES_SLOT_LENGTH: i64   = 2000;
pub const RES_SLOT_SIDE: i64     = 80;
pub const RES_SLOT_SPACE: i64    = 520;
pub const RES_HEAD: i64          = RES_SLOT_LENGTH + RES_SLOT_SIDE;
pub const RES_SPACE: i64         = 210;
pub const RES_BODY_MIN: i64      = 350;
pub const RPM_ENCLOSURE: i64     = 200;
pub const RPM_WIDTH: i64         = 1270;
pub const RES_NPC_ENCLOSURE: i64 = 95;
pub const RES_DIFF_SPACE: i64    = 480;

// Derived widths
pub const SD_STRIP: i64          = LICON + 2 * LICON_DIFF_END;
pub const CONTACT_STRAP: i64     = MCON + 2 * MET1_SIDE;

// Clearance between a device's outline and its guard ring's tap
pub const RING_CLEARANCE: i64    = 300;

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn strips_hold_their_rules() {
        assert!(SD_STRIP >= DIFF_EXTENSION);
        assert!(SD_STRIP >= LICON + 2 * LICON_GATE_SPACE);
        assert!(CONTACT_STRAP >= MET1_WIDTH);
        assert!(RING_CLEARANCE + IMPLANT_ENCLOSURE >= DIFF_SPACE);
        assert!(IMPLANT_WIDTH <= 2 * IMPLANT_ENCLOSURE + 420);
        assert!(POLY_SPACE <= SD_STRIP);
        assert!(LI_SPACE <= LI_WIDTH + MCON_SPACE);
        assert!(RPM_ENCLOSURE + RING_CLEARANCE >= RES_DIFF_SPACE);
    }
}
