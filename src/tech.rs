/// Integer nanometres.
pub type Nm = i64;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Nwell,
    Diff,
    Tap,
    Poly,
    PolyRes,
    Licon,
    Npc,
    Li,
    Mcon,
    Met1,
    Via,
    Met2,
    Via2,
    Met3,
    Nsdm,
    Psdm,
    Hvi,
    Rpm,
    PnpId,
    FillObsFom,
    FillObsPoly,
    FillObsM1,
    FillObsM2,
    FillObsM3,
    FillObsM4,
    FillObsM5,
}

impl Layer {
    /// GDS layer and datatype of the drawing.
    pub fn gds(self) -> (i16, i16) {
        match self {
            Layer::Nwell => (64, 20),
            Layer::Diff => (65, 20),
            Layer::Tap => (65, 44),
            Layer::Poly => (66, 20),
            Layer::PolyRes => (66, 13),
            Layer::Licon => (66, 44),
            Layer::Npc => (95, 20),
            Layer::Li => (67, 20),
            Layer::Mcon => (67, 44),
            Layer::Met1 => (68, 20),
            Layer::Via => (68, 44),
            Layer::Met2 => (69, 20),
            Layer::Via2 => (69, 44),
            Layer::Met3 => (70, 20),
            Layer::Nsdm => (93, 44),
            Layer::Psdm => (94, 20),
            Layer::Hvi => (75, 20),
            Layer::Rpm => (86, 20),
            Layer::PnpId => (82, 44),
            Layer::FillObsFom => (22, 24),
            Layer::FillObsPoly => (33, 24),
            Layer::FillObsM1 => (62, 24),
            Layer::FillObsM2 => (105, 52),
            Layer::FillObsM3 => (107, 24),
            Layer::FillObsM4 => (112, 4),
            Layer::FillObsM5 => (117, 4),
        }
    }

    /// GDS layer and datatype of text labels on a routing layer.
    pub fn label(self) -> Option<(i16, i16)> {
        match self {
            Layer::Li => Some((67, 5)),
            Layer::Met1 => Some((68, 5)),
            Layer::Met2 => Some((69, 5)),
            Layer::Met3 => Some((70, 5)),
            _ => None,
        }
    }

    /// GDS layer and datatype of pin shapes.
    pub fn pin(self) -> Option<(i16, i16)> {
        match self {
            Layer::Li => Some((67, 16)),
            Layer::Met1 => Some((68, 16)),
            Layer::Met2 => Some((69, 16)),
            Layer::Met3 => Some((70, 16)),
            _ => None,
        }
    }

    /// The name in the technology LEF.
    pub fn lef_name(self) -> Option<&'static str> {
        match self {
            Layer::Li => Some("li1"),
            Layer::Met1 => Some("met1"),
            Layer::Met2 => Some("met2"),
            Layer::Met3 => Some("met3"),
            _ => None,
        }
    }
}

/// A SKY130 design rule: its name in the rule manual and its value.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Rule {
    pub name: &'static str,
    pub value: Nm,
}

impl Rule {
    pub const fn new(name: &'static str, value: Nm) -> Self {
        Rule { name, value }
    }
}

macro_rules! rules {
    ($($(#[$attribute:meta])* $constant:ident = $name:literal, $value:literal;)*) => {
        $($(#[$attribute])* pub const $constant: Rule = Rule::new($name, $value);)*
    };
}

// spacings are edge to edge, enclosures from the inner shape's edge
rules! {
    DIFF_WIDTH = "difftap.1", 150;
    TRANSISTOR_WIDTH = "difftap.2", 420;
    DIFFTAP_SPACE = "difftap.3", 270;
    MV_NDIFF_TO_MV_PTAP = "difftap.15b", 370;
    NWELL_ENCLOSES_PDIFF = "difftap.8", 180;
    NWELL_ENCLOSES_NTAP = "difftap.10", 180;
    PTAP_TO_NWELL = "difftap.11", 130;
    NWELL_ENCLOSES_MV_PDIFF = "difftap.17", 330;
    NWELL_ENCLOSES_MV_NTAP = "difftap.19", 330;
    MV_NWELL_DIFF_TO_PTAP = "difftap.20", 760;
    HVI_ENCLOSES_DIFF = "hvi.4", 185;
    /// Thick oxide keeps this far from every diffusion and tap outside it.
    HVI_TO_THIN_DIFFTAP = "difftap.23", 180;
    HVI_TO_LVNWELL = "hvi.5", 700;
    MV_DIFF_TO_LVNWELL = "hvi.5+nsd.5", 825;
    POLY_TO_TAP = "poly.5", 55;
    POLY_PAST_GATE = "poly.8", 130;
    POLY_RESISTOR_TO_DIFF = "poly.9", 480;
    MV_GATE_LENGTH = "poly.13", 500;
    RPM_WIDTH = "rpm.1a", 1270;
    RPM_ENCLOSES_POLY = "rpm.3", 200;
    LICON = "licon.1", 170;
    RESISTOR_LICON_WIDTH = "licon.1b", 190;
    RESISTOR_LICON_LENGTH = "licon.1c", 2000;
    LICON_SPACE = "licon.2", 170;
    RESISTOR_LICON_SPACE = "licon.2b", 350;
    DIFF_ENCLOSES_LICON = "licon.5a", 40;
    DIFF_ENCLOSES_LICON_ONE_WAY = "licon.5c", 60;
    TAP_ENCLOSES_LICON_ONE_WAY = "licon.7", 120;
    POLY_ENCLOSES_LICON = "licon.8", 50;
    POLY_ENCLOSES_LICON_ONE_WAY = "licon.8a", 80;
    DIFF_LICON_TO_NPC = "licon.4", 90;
    LICON_TO_GATE = "licon.11", 55;
    POLY_LICON_TO_DIFF = "licon.14", 190;
    POLY_LICON_TO_PDIFF = "licon.9+psdm.5a", 235;
    NPC_ENCLOSES_POLY_LICON = "licon.6", 100;
    LI_SPACE = "li.3", 170;
    LI_ENCLOSES_LICON_ONE_WAY = "li.5", 80;
    LI_AREA = "li.6", 56100;
    MCON = "mcon.1", 170;
    MCON_SPACE = "mcon.2", 190;
    MET1_ENCLOSES_MCON = "met1.4", 30;
    MET1_ENCLOSES_MCON_ONE_WAY = "met1.5", 60;
    MET1_WIDTH = "met1.1", 140;
    MET1_SPACE = "met1.2", 140;
    MET1_AREA = "met1.6", 83000;
    VIA = "via.1a", 150;
    MET1_ENCLOSES_VIA = "via.4a", 55;
    MET1_ENCLOSES_VIA_ONE_WAY = "via.5a", 85;
    MET2_WIDTH = "met2.1", 140;
    MET2_SPACE = "met2.2", 140;
    MET2_AREA = "met2.6", 67600;
    MET2_ENCLOSES_VIA = "met2.4", 55;
    MET2_ENCLOSES_VIA_ONE_WAY = "met2.5", 85;
    VIA2 = "via2.1a", 200;
    VIA2_SPACE = "via2.2", 200;
    MET2_ENCLOSES_VIA2_ONE_WAY = "via2.5", 85;
    MET3_WIDTH = "met3.1", 300;
    MET3_SPACE = "met3.2", 300;
    MET3_ENCLOSES_VIA2 = "met3.4", 65;
    MET3_AREA = "met3.6", 240000;
    IMPLANT_WIDTH = "nsd.1", 380;
    IMPLANT_SPACE = "nsd.2", 380;
    IMPLANT_ENCLOSES_DIFF = "nsd.5a", 125;
    POLY_RESISTOR_HEAD = "licon.1c+li.5", 2160;
    RESISTOR_BODY_LENGTH = "rpm.1b+licon.8a", 510;
    NWELL_WIDTH = "nwell.1", 840;
    NWELL_SPACE = "nwell.2a", 1270;
    MV_NWELL_SPACE = "nwell.8", 2000;
    NDIFF_TO_NWELL = "difftap.9", 340;
    HVI_SPACE = "hvi.2a", 700;
    POLY_SPACE = "poly.2", 210;
    NPC_SPACE = "npc.2", 270;
    RPM_SPACE = "rpm.2", 840;
    RPM_TO_NDIFF = "rpm.6+nsd.5a", 325;
    VIA_SPACE = "via.2", 170;
    /// Magic grows hvntm 185 nm round every MV n diffusion and holds 700 nm between the grown shapes.
    MV_NDIFF_SPACE = "hvntm.2+hvntm.3", 1070;
    /// Metal 1 this wide both ways is large metal, from which met1.3a and met1.3b space other metal further.
    MET1_LARGE = "met1.3a", 3000;
    /// Magic's full rules check a layout in squares of 157.28 um and see a tap only within about 49.4 um of
    /// the square. A well that runs further from its taps fails nwell.4, and the MV diffusion beside it
    /// fails hvi.5 as though the well were thin-oxide, so every point of a well is kept this close, along
    /// x and along y, to a contacted n tap of the same well.
    NWELL_TAP_REACH = "nwell.4", 40_000;
}

// metal wider than 3 um both ways, or a fill block as wide less the metal in it, is wide metal, which
// Magic spaces further from all other metal of its layer
rules! {
    MET2_WIDE = "met2.3b", 3000;
    MET2_WIDE_SPACE = "met2.3b", 280;
    MET3_WIDE = "met3.3d", 3000;
    MET3_WIDE_SPACE = "met3.3d", 400;
}

// Magic's latch-up checks grow the tap contacts by this much, where the manual gives 15 um
rules! {
    PTAP_REACH = "LU.2", 14_915;
    NTAP_REACH = "LU.3", 14_915;
}

/// The kit's fill-block layers for metal 1 to metal 5.
pub const METAL_FILL_BLOCKS: [Layer; 5] = [Layer::FillObsM1, Layer::FillObsM2, Layer::FillObsM3, Layer::FillObsM4, Layer::FillObsM5];

/// The widths that the res_high_po model offers.
pub const RES_HIGH_PO_WIDTHS: [Nm; 5] = [350, 690, 1410, 2850, 5730];

/// Licons in each head at those widths (rpm.1g to rpm.1k).
pub const RES_HIGH_PO_HEAD_CUTS: [usize; 5] = [1, 1, 2, 4, 8];

/// The pnp that Magic extracts as sky130_fd_pr__pnp_05v5_W0p68L0p68.
pub const PNP_EMITTER: Nm = 680;

/// Model bins of the 5 V MOS devices, in nm: (least L, greatest L, least W, greatest W).
pub const MV_MOS_BINS: (Nm, Nm, Nm, Nm) = (500, 100_000, 420, 100_000);

pub const NFET: &str = "sky130_fd_pr__nfet_g5v0d10v5";
pub const PFET: &str = "sky130_fd_pr__pfet_g5v0d10v5";
pub const PNP: &str = "sky130_fd_pr__pnp_05v5_W0p68L0p68";
pub const RESISTOR: &str = "sky130_fd_pr__res_high_po";
