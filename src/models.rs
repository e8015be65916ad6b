// ----------------------------------------------------------------------------
// models.rs : the kit's transistor models and their names
// ----------------------------------------------------------------------------

use crate::kit::{Bin, Kit};
use crate::Error;

/// Flavours of the nfet that the primitives draw.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Flavour {
    Regular,
    LowVt,
    Native,
}

impl Flavour {
    pub const ALL: [Flavour; 3] = [Flavour::Regular, Flavour::LowVt, Flavour::Native];

    pub fn model(self) -> &'static str {
        match self {
            Flavour::Regular => "sky130_fd_pr__nfet_01v8",
            Flavour::LowVt => "sky130_fd_pr__nfet_01v8_lvt",
            Flavour::Native => "sky130_fd_pr__nfet_03v3_nvt",
        }
    }

    /// Prefix of the cell name.
    pub fn prefix(self) -> &'static str {
        match self {
            Flavour::Regular => "nfet",
            Flavour::LowVt => "nfet_lvt",
            Flavour::Native => "nfet_nvt",
        }
    }

    /// The binned model card behind the kit's subcircuit.
    pub fn bin_model(self) -> &'static str {
        match self {
            Flavour::Regular => "nshort_model",
            Flavour::LowVt => "nlowvt_model",
            Flavour::Native => "ntvnative_model",
        }
    }

    pub fn min_width(self) -> i64 {
        420
    }

    pub fn min_length(self) -> i64 {
        match self {
            Flavour::Regular | Flavour::LowVt => 150,
            Flavour::Native => 500,
        }
    }

    /// Longest length drawn as one device. The native bins end at 0.908 um,
    /// and a longer native device is a series stack.
    pub fn max_length(self) -> Option<i64> {
        match self {
            Flavour::Regular | Flavour::LowVt => None,
            Flavour::Native => Some(900),
        }
    }

    /// The kit's bins for this flavour, which must hold every size from
    /// the flavour's minimums up. A model file cut short loses its last
    /// bins, and without this check a legal size would be refused as
    /// lying outside them.
    pub fn bins(self, kit: &Kit) -> Result<&[Bin], Error> {
        let bins = kit.bins(self.bin_model())?;
        if let Some(hole) = Bin::uncovered(bins, self.min_width(), self.min_length()) {
            return Err(Error::Kit(format!(
                "kit {}: its transistor models {} are missing the bins of {} for finger widths {} to {} nm \
                 at lengths {} to {} nm ({} bins read)",
                kit.name,
                kit.models_file().display(),
                self.bin_model(),
                hole.wmin,
                hole.wmax,
                hole.lmin,
                hole.lmax,
                bins.len()
            )));
        }
        Ok(bins)
    }

    pub fn from_prefix(prefix: &str) -> Option<Flavour> {
        Flavour::ALL
            .into_iter()
            .find(|f| f.prefix() == prefix)
    }
}
