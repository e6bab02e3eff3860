//! Netlister

use std::fmt::Write as _;

use crate::error::{Error, Result};

#[derive(Debug, Clone, PartialEq)]
pub enum Device {
    /// Kit transistor, W summed over `nf` fingers, `m` counted by LVS too
    Mos { name: String, model: String, drain: String, gate: String, source: String, bulk: String, w_nm: i64, l_nm: i64, nf: u32, m: u32 },
    /// Kit resistor whose model names its width: two ends and the body
    Res { name: String, model: String, ends: [String; 2], body: String, l_nm: i64 },
    /// Kit MiM capacitor, top plate first
    Cap { name: String, model: String, top: String, bottom: String, w_nm: i64, l_nm: i64 },
    /// Project subcircuit instance
    /// Repeat the instance rather than use `m=`, which ngspice can drop silently on a subcircuit.
    Instance { name: String, subckt: String, nets: Vec<String> },
}

impl Device {
    pub fn name(&self) -> &str {
        match self {
            Device::Mos { name, .. } | Device::Res { name, .. } | Device::Cap { name, .. } | Device::Instance { name, .. } => name,
        }
    }

    pub fn nets(&self) -> Vec<&str> {
        match self {
            Device::Mos { drain, gate, source, bulk, .. } => vec![drain, gate, source, bulk],
            Device::Res { ends, body, .. } => vec![&ends[0], &ends[1], body],
            Device::Cap { top, bottom, .. } => vec![top, bottom],
            Device::Instance { nets, .. } => nets.iter().map(|net| net.as_str()).collect(),
        }
    }
}

#[derive(Debug, Clone, PartialEq, Default)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    /// Subcircuits the instances name
    pub children: Vec<Subckt>,
}

/// Microns without trailing zeros
pub fn fmt_um(value_nm: i64) -> String {
    let magnitude = value_nm.abs();
    let (whole, fraction) = (magnitude / 1000, magnitude % 1000);
    let mut text = if fraction == 0 { format!("{}", whole) } else { format!("{}.{:03}", whole, fraction).trim_end_matches('0').to_string() };
    if value_nm < 0 {
        text.insert(0, '-');
    }
    text
}

impl Subckt {
    pub fn new(name: &str, ports: &[&str]) -> Subckt {
        Subckt { name: name.to_string(), ports: ports.iter().map(|port| port.to_string()).collect(), devices: vec![], children: vec![] }
    }

    /// Names, nets, ports and instances
    pub fn check(&self) -> Result<()> {
        let mut names = std::collections::BTreeSet::new();
        for device in &self.devices {
            if !names.insert(device.name().to_string()) {
                return Err(Error::Layout(format!("{}: device name {} is used twice", self.name, device.name())));
            }
            if device.nets().iter().any(|net| net.is_empty() || net.contains(char::is_whitespace)) {
                return Err(Error::Layout(format!("{}: device {} has an empty or blank net", self.name, device.name())));
            }
            if let Device::Instance { name, subckt, nets } = device {
                let child = self
                    .children
                    .iter()
                    .find(|child| &child.name == subckt)
                    .ok_or_else(|| Error::Layout(format!("{}: instance {} names {}, which is not defined", self.name, name, subckt)))?;
                if child.ports.len() != nets.len() {
                    return Err(Error::Layout(format!("{}: instance {} has {} nets for the {} ports of {}", self.name, name, nets.len(), child.ports.len(), subckt)));
                }
            }
        }
        for port in &self.ports {
            if !self.devices.iter().any(|device| device.nets().contains(&port.as_str())) {
                return Err(Error::Layout(format!("{}: port {} reaches no device", self.name, port)));
            }
        }
        for child in &self.children {
            child.check()?;
        }
        Ok(())
    }

    fn write_body(&self, text: &mut String) {
        for child in &self.children {
            child.write_body(text);
        }
        writeln!(text, ".subckt {} {}", self.name, self.ports.join(" ")).unwrap();
        for device in &self.devices {
            match device {
                Device::Mos { name, model, drain, gate, source, bulk, w_nm, l_nm, nf, m } => {
                    writeln!(text, "X{} {} {} {} {} {} W={} L={} nf={} m={}", name, drain, gate, source, bulk, model, fmt_um(*w_nm), fmt_um(*l_nm), nf, m).unwrap();
                }
                Device::Res { name, model, ends, body, l_nm } => {
                    writeln!(text, "X{} {} {} {} {} L={}", name, ends[0], ends[1], body, model, fmt_um(*l_nm)).unwrap();
                }
                Device::Cap { name, model, top, bottom, w_nm, l_nm } => {
                    writeln!(text, "X{} {} {} {} W={} L={}", name, top, bottom, model, fmt_um(*w_nm), fmt_um(*l_nm)).unwrap();
                }
                Device::Instance { name, subckt, nets } => {
                    writeln!(text, "X{} {} {}", name, nets.join(" "), subckt).unwrap();
                }
            }
        }
        writeln!(text, ".ends {}", self.name).unwrap();
    }

    /// SPICE text, children first
    pub fn to_spice(&self, generator: &str) -> Result<String> {
        self.check()?;
        let mut text = String::new();
        writeln!(text, "* {} -- generated by eisen-loom {} ({}); do not edit", self.name, env!("CARGO_PKG_VERSION"), generator).unwrap();
        self.write_body(&mut text);
        Ok(text)
    }
}
