//! SKY130 layers, rules and devices

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub name: &'static str,
    pub gds: (i16, i16),
    /// GDS layer and datatype of pin shapes and port labels
    pub pin: Option<(i16, i16)>,
    /// routing layer name in LEF [LEF]
    pub lef: Option<&'static str>,
}

// kit files under $PDK_ROOT/sky130A, cited by tag
// [MAG] libs.tech/magic/sky130A.tech, cifinput style sky130 and drc section
// [KL] libs.tech/klayout/drc/sky130A_mr.drc
// [LEF] libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
// [SPICE] libs.ref/sky130_fd_pr/spice, device names and bins

// GDS numbers [MAG calma lines, KL polygons]
pub const NWELL: Layer = Layer { name: "nwell", gds: (64, 20), pin: None, lef: None };
pub const DIFF: Layer = Layer { name: "diff", gds: (65, 20), pin: None, lef: None };
pub const TAP: Layer = Layer { name: "tap", gds: (65, 44), pin: None, lef: None };
pub const POLY: Layer = Layer { name: "poly", gds: (66, 20), pin: None, lef: None };
pub const LICON: Layer = Layer { name: "licon", gds: (66, 44), pin: None, lef: None };
pub const NPC: Layer = Layer { name: "npc", gds: (95, 20), pin: None, lef: None };
pub const NSDM: Layer = Layer { name: "nsdm", gds: (93, 44), pin: None, lef: None };
pub const PSDM: Layer = Layer { name: "psdm", gds: (94, 20), pin: None, lef: None };
pub const LI: Layer = Layer { name: "li1", gds: (67, 20), pin: Some((67, 16)), lef: Some("li1") };
pub const MCON: Layer = Layer { name: "mcon", gds: (67, 44), pin: None, lef: None };
pub const MET1: Layer = Layer { name: "met1", gds: (68, 20), pin: Some((68, 16)), lef: Some("met1") };
pub const VIA1: Layer = Layer { name: "via1", gds: (68, 44), pin: None, lef: None };
pub const MET2: Layer = Layer { name: "met2", gds: (69, 20), pin: Some((69, 16)), lef: Some("met2") };

pub const ALL_LAYERS: &[Layer] = &[NWELL, DIFF, TAP, POLY, LICON, NPC, NSDM, PSDM, LI, MCON, MET1, VIA1, MET2];

pub fn layer_by_gds(layer: i16, datatype: i16) -> Option<Layer> {
    ALL_LAYERS.iter().copied().find(|x| x.gds == (layer, datatype))
}

/// Design rules in nanometres; "drawn" marks a value kept above the rule on purpose
pub mod rule {
    // contacts
    /// licon.1 [KL, MAG]
    pub const LICON: i64 = 170;
    /// licon.1 plus licon.2 spacing 0.17 [KL]
    pub const LICON_PITCH: i64 = 340;
    /// licon.11 diffusion contact to gate [MAG]
    pub const LICON_TO_GATE: i64 = 55;
    /// licon.5a 0.04 and licon.5c 0.06 in one direction [MAG]; drawn 0.065 along the channel
    pub const DIFF_ENC_LICON_X: i64 = 65;
    pub const DIFF_ENC_LICON_Y: i64 = 60;
    /// diffusion past the gate on an end column
    pub const DIFF_END: i64 = LICON_TO_GATE + LICON + DIFF_ENC_LICON_X;
    /// contacted column between two gates
    pub const COL_INNER: i64 = LICON_TO_GATE + LICON + LICON_TO_GATE;

    // poly
    /// poly.2 [KL]; also the width of an uncontacted shared node
    pub const POLY_SPACE: i64 = 210;
    /// poly.8 poly overhang of transistor [MAG]
    pub const POLY_ENDCAP: i64 = 130;
    /// Drawn gate pad: licon row 0.25 from the diffusion (licon.14 0.19 [MAG]), poly enclosure
    /// 0.08 (licon.8a [KL]), npc enclosure 0.10 (licon.15 [KL])
    pub const PAD_LICON_FROM_DIFF: i64 = 250;
    pub const POLY_ENC_LICON: i64 = 80;
    pub const NPC_ENC_LICON: i64 = 100;
    /// shortest pad bar that holds one licon
    pub const PAD_MIN: i64 = LICON + 2 * POLY_ENC_LICON;
    /// npc.1 [KL]
    pub const NPC_MIN: i64 = 270;

    // li1
    /// li.5 enclosure of licon on two adjacent edges [KL, MAG]
    pub const LI_ENC_LICON: i64 = 80;
    /// li.1 width, li.3 spacing [KL]
    pub const LI_MIN: i64 = 170;
    /// Drawn: mcons stand 0.06 inside the ends of their li strip, so met1 spacing follows li spacing
    pub const LI_ENC_MCON_END: i64 = 60;

    // met1
    /// ct.1 size, ct.1 plus ct.2 spacing 0.19 [KL]
    pub const MCON: i64 = 170;
    pub const MCON_PITCH: i64 = 360;
    /// m1.4 enclosure 0.03, m1.5 0.06 on two adjacent edges [KL, MAG met1.5]
    pub const MET1_ENC_MCON: i64 = 30;
    pub const MET1_ENC_MCON_END: i64 = 60;
    /// m1.1 width, m1.2 spacing [KL]
    pub const MET1_MIN: i64 = 140;
    pub const MET1_SPACE: i64 = 140;
    /// m1.6 least area 0.083 um2 [KL], in nm2
    pub const MET1_MIN_AREA: i64 = 83_000;
    /// Drawn: a strap as wide as a contact column's met1
    pub const MET1_STRAP_W: i64 = MCON + 2 * MET1_ENC_MCON;

    // implants and taps
    /// nsd.1, nsd.2 width and spacing [KL]; drawn enclosure of diffusion or tap 0.125
    pub const IMPLANT_MIN: i64 = 380;
    pub const IMPLANT_ENC: i64 = 125;
    /// difftap.3 0.27 [KL, MAG diff/tap.3]; drawn 0.31
    pub const TAP_TO_DIFF: i64 = 310;
    /// Drawn: diffusion and tap stand half the drawn tap spacing inside the cell edge, so that
    /// copies abut at the cell's own width
    pub const EDGE_INSET: i64 = TAP_TO_DIFF / 2;
    /// Drawn tap width (difftap.1 0.15 [KL]); licon.7 0.12 in one direction [MAG]
    pub const TAP_W: i64 = 450;

    pub const GRID: i64 = crate::geom::GRID_NM;
}

/// Devices of the kit that the generators draw; any other name is refused
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Device {
    Nfet01v8,
}

impl Device {
    pub fn short(&self) -> &'static str {
        match self {
            Device::Nfet01v8 => "nfet_01v8",
        }
    }

    pub fn model(&self) -> &'static str {
        match self {
            Device::Nfet01v8 => "sky130_fd_pr__nfet_01v8",
        }
    }

    /// Width and length range of one finger, nm [SPICE bins of sky130_fd_pr__nfet_01v8]
    pub fn min_w_nm(&self) -> i64 {
        420
    }

    pub fn max_w_nm(&self) -> i64 {
        100_000
    }

    pub fn min_l_nm(&self) -> i64 {
        150
    }

    pub fn max_l_nm(&self) -> i64 {
        100_000
    }
}

pub const DEVICES: &[Device] = &[Device::Nfet01v8];

pub fn device_names() -> String {
    DEVICES.iter().map(|device| device.short()).collect::<Vec<_>>().join(", ")
}

pub fn device(name: &str) -> Option<Device> {
    DEVICES.iter().copied().find(|device| device.short() == name)
}

/// Kits the compiler knows; sky130 is the sky130A variant under $PDK_ROOT
pub const KITS: &[&str] = &["sky130"];
