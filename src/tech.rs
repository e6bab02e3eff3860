//! The sky130 technology as the generators use it: GDS layers, LEF layer names, the design rules
//! that the primitives draw to, and the device names of the kit.
//!
//! Sources, all under $PDK_ROOT/sky130A:
//! - [MAG] libs.tech/magic/sky130A.tech, the Magic technology file: `cifinput` style `sky130`, its
//!   `calma` lines (GDS layer/datatype of each drawn layer) and its `drc` section (rule names such
//!   as `licon.11`, `poly.8`, `licon.14`, `licon.9+psdm.5a`).
//! - [KL] libs.tech/klayout/drc/sky130A_mr.drc, the KLayout rule deck: `polygons(...)` layer
//!   definitions and the rules named below (`difftap.3`, `li.5`, `m1.5`, ...).
//! - [LEF] libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef: routing layer names.
//! - [SPICE] libs.tech/combined/sky130.lib.spice and libs.ref/sky130_fd_pr/spice: device names.
//!
//! Values that are not the rule itself but a margin the generators keep are marked "drawn"; each
//! was seen clean in Magic's full DRC and the KLayout deck on a signoff run (shared notes on
//! sky130 drawing, sections 1 to 4).

/// A drawn layer: GDS layer and datatype, and the LEF name for routing layers.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub name: &'static str,
    pub gds: (i16, i16),
    /// GDS layer/datatype of its pin shapes and port labels, for conductors that carry ports.
    pub pin: Option<(i16, i16)>,
    /// Name in the technology LEF, for layers that appear in a LEF abstract.
    pub lef: Option<&'static str>,
}

// GDS numbers: [MAG] cifinput `calma` lines, agreeing with [KL] `polygons(...)` definitions.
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

/// Every layer a generator may draw, for readers and tests.
pub const ALL_LAYERS: &[Layer] = &[NWELL, DIFF, TAP, POLY, LICON, NPC, NSDM, PSDM, LI, MCON, MET1, VIA1, MET2];

/// Find a layer by its GDS layer/datatype.
pub fn layer_by_gds(l: i16, d: i16) -> Option<Layer> {
    ALL_LAYERS.iter().copied().find(|x| x.gds == (l, d))
}

/// Design rules in nanometres. Each names the rule it comes from; "drawn" marks a value above the
/// rule that the generators keep on purpose.
pub mod rule {
    /// licon.1: licon is a 0.17 um square [KL licon.1, MAG licon.1].
    pub const LICON: i64 = 170;
    /// licon.2: licon spacing 0.17 um [KL licon.2]; pitch = size + spacing.
    pub const LICON_PITCH: i64 = 340;
    /// licon.11: diffusion contact to gate 0.055 um [MAG "Diffusion contact to gate"].
    pub const LICON_TO_GATE: i64 = 55;
    /// licon.5a: n-diffusion overlap of contact 0.04 um [MAG]; licon.5c 0.06 in one direction.
    /// Drawn: 0.065 along the channel (diffusion 0.29 past the gate), 0.06 at least along W.
    pub const DIFF_ENC_LICON_X: i64 = 65;
    pub const DIFF_ENC_LICON_Y: i64 = 60;
    /// Diffusion beyond the gate on an end column: licon.11 + licon.1 + DIFF_ENC_LICON_X.
    pub const DIFF_END: i64 = LICON_TO_GATE + LICON + DIFF_ENC_LICON_X;
    /// Width of a contacted column between two gates: licon.11 + licon.1 + licon.11.
    pub const COL_INNER: i64 = LICON_TO_GATE + LICON + LICON_TO_GATE;
    /// poly.2: poly spacing 0.21 um [KL poly.2]; the width of an uncontacted shared node.
    pub const POLY_SPACE: i64 = 210;
    /// poly.8: poly overhang of transistor 0.13 um [MAG "poly overhang of transistor"].
    pub const POLY_ENDCAP: i64 = 130;
    /// Gate pad: poly bar from W+0.17 to W+0.5, its licon row W+0.25..W+0.42: the poly licon is
    /// 0.25 from the diffusion (licon.14, 0.19 [MAG]), poly encloses it by 0.08 (licon.8a
    /// [KL]) and npc by 0.10 (licon.15 [KL]). Drawn values, clean on signoff runs t, t2, t4.
    pub const PAD_LICON_FROM_DIFF: i64 = 250;
    pub const POLY_ENC_LICON: i64 = 80;
    pub const NPC_ENC_LICON: i64 = 100;
    /// npc.1: npc width 0.27 um [KL npc.1].
    pub const NPC_MIN: i64 = 270;
    /// li.5: li enclosure of licon 0.08 um on two edges [KL li.5, MAG li.5].
    pub const LI_ENC_LICON: i64 = 80;
    /// li.1 / li.3: li width and spacing 0.17 um [KL li.1, li.3].
    pub const LI_MIN: i64 = 170;
    /// ct.1: mcon is a 0.17 um square [KL ct.1]; ct.2: spacing 0.19 um [KL ct.2].
    pub const MCON: i64 = 170;
    pub const MCON_PITCH: i64 = 360;
    /// Drawn: mcons stand 0.06 inside the ends of their li strip, so that met1 (which reaches
    /// 0.06 beyond them) never passes the li: met1 spacing then follows from li spacing.
    pub const LI_ENC_MCON_END: i64 = 60;
    /// m1.4: met1 enclosure of mcon 0.03 um [KL m1.4]; m1.5: 0.06 um on two adjacent edges [KL
    /// m1.5, MAG met1.5].
    pub const MET1_ENC_MCON: i64 = 30;
    pub const MET1_ENC_MCON_END: i64 = 60;
    /// m1.1 / m1.2: met1 width and spacing 0.14 um [KL m1.1, m1.2]; m1.6 area 0.083 um2.
    pub const MET1_MIN: i64 = 140;
    /// Drawn: width of a met1 strap joining the columns of one net, as wide as a contact column's
    /// met1 (a 0.17 mcon plus 0.03 um on each side).
    pub const MET1_STRAP_W: i64 = MCON + 2 * MET1_ENC_MCON;
    pub const MET1_SPACE: i64 = 140;
    /// nsd/psd: implant width and spacing 0.38 um [KL nsd.1, nsd.2]; drawn enclosure of
    /// diffusion or tap 0.125 um.
    pub const IMPLANT_MIN: i64 = 380;
    pub const IMPLANT_ENC: i64 = 125;
    /// difftap.3: diffusion to tap spacing 0.27 um [KL difftap.3, MAG diff/tap.3]; drawn 0.31.
    pub const TAP_TO_DIFF: i64 = 310;
    /// Drawn p+ tap width 0.45 um (difftap.1 minimum 0.15 [KL]); licon.7: tap overlap of a tap
    /// contact 0.12 um in one direction [MAG]: 0.14 on each side of a 0.17 column.
    pub const TAP_W: i64 = 450;
    /// Manufacturing grid.
    pub const GRID: i64 = crate::geom::GRID_NM;
}

/// Devices of the kit that the generators draw. The name is checked against the kit: a name not
/// in this list (such as the made-up `nokit` or a mistyped device) is refused.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Device {
    Nfet01v8,
}

impl Device {
    /// The name the command line takes.
    pub fn short(&self) -> &'static str {
        match self {
            Device::Nfet01v8 => "nfet_01v8",
        }
    }
    /// The model subcircuit of the kit [SPICE].
    pub fn model(&self) -> &'static str {
        match self {
            Device::Nfet01v8 => "sky130_fd_pr__nfet_01v8",
        }
    }
    /// Least drawn width and length, um, of the kit's nfet_01v8 bins [SPICE: the model's
    /// smallest bin, W 0.42 L 0.15].
    pub fn min_w_nm(&self) -> i64 {
        420
    }
    pub fn min_l_nm(&self) -> i64 {
        150
    }
}

/// The devices the command line takes, for error messages.
pub const DEVICES: &[Device] = &[Device::Nfet01v8];

pub fn device_names() -> String {
    DEVICES.iter().map(|d| d.short()).collect::<Vec<_>>().join(", ")
}

/// Parse a device name as the command line gives it.
pub fn device(name: &str) -> Option<Device> {
    DEVICES.iter().copied().find(|d| d.short() == name)
}

/// Kits the compiler knows. Only sky130 exists on this machine (the sky130A variant under
/// $PDK_ROOT).
pub const KITS: &[&str] = &["sky130"];
