// Kit rules and row template

use std::collections::BTreeMap;
use std::path::Path;

use serde::Deserialize;

use crate::error::{read_toml, Error, Result};
use crate::spice::Polarity;

#[derive(Deserialize)]
struct RuleEntry {
    value: f64,
    #[allow(dead_code)]
    section: String,
    #[allow(dead_code)]
    text: String,
}

#[derive(Deserialize)]
struct RangeEntry {
    least: f64,
    most: f64,
    #[allow(dead_code)]
    source: String,
    #[allow(dead_code)]
    text: String,
}

#[derive(Deserialize)]
struct TechFile {
    grid: f64,
    layers: BTreeMap<String, [i16; 2]>,
    rules: BTreeMap<String, RuleEntry>,
    devices: BTreeMap<String, RangeEntry>,
}

#[derive(Deserialize)]
struct TemplateFile {
    site: SiteEntry,
    tracks: TrackEntry,
    rails: RailEntry,
    bands: BandEntry,
    edges: EdgeEntry,
    straps: StrapEntry,
}

#[derive(Deserialize)]
struct SiteEntry {
    name: String,
    width: f64,
    height: f64,
}

#[derive(Deserialize)]
struct TrackEntry {
    pitch: f64,
    first_signal: i64,
    last_signal: i64,
    nmos_gate: i64,
    tie_band: i64,
    pmos_gate: i64,
}

#[derive(Deserialize)]
struct RailEntry {
    width: f64,
}

#[derive(Deserialize)]
struct BandEntry {
    substrate_tie: [f64; 2],
    substrate_psd: [f64; 2],
    nmos: [f64; 2],
    nwell_bottom: f64,
    tie_band: [f64; 2],
    pmos_psd_bottom: f64,
    pmos: [f64; 2],
    pmos_psd_top: f64,
    well_tie: [f64; 2],
    nwell_top: f64,
}

#[derive(Deserialize)]
struct EdgeEntry {
    nwell_overhang: f64,
    substrate_psd_overhang: f64,
    nmos_activ: f64,
    pmos_activ: f64,
    poly: f64,
    metal: f64,
    tap_width: f64,
    tap_bar: [f64; 2],
}

#[derive(Deserialize)]
struct StrapEntry {
    reach: f64,
}

/// Kit rule values in nm, by the rule names of the layout rules document.
#[derive(Clone, Debug)]
pub struct Rules {
    pub nw_c: i64,
    pub nw_d: i64,
    pub nw_e: i64,
    pub nw_f: i64,
    pub act_a: i64,
    pub act_b: i64,
    pub act_c: i64,
    pub gat_a: i64,
    pub gat_b: i64,
    pub gat_c: i64,
    pub gat_d: i64,
    pub psd_c: i64,
    pub psd_c1: i64,
    pub psd_d: i64,
    pub psd_d1: i64,
    pub psd_i: i64,
    pub psd_j: i64,
    pub cnt_a: i64,
    pub cnt_b: i64,
    pub cnt_c: i64,
    pub cnt_d: i64,
    pub cnt_e: i64,
    pub cnt_f: i64,
    pub m1_a: i64,
    pub m1_b: i64,
    pub m1_c1: i64,
    pub m1_e: i64,
    /// M1.d, in nm2.
    pub m1_d: i64,
    pub m2_a: i64,
    pub m2_b: i64,
    pub m2_c: i64,
    pub m2_c1: i64,
    /// M2.d, in nm2.
    pub m2_d: i64,
    pub m2_e: i64,
    pub m3_a: i64,
    pub m3_b: i64,
    pub m3_c: i64,
    pub m3_c1: i64,
    /// M3.d, in nm2.
    pub m3_d: i64,
    pub m3_e: i64,
    pub v1_a: i64,
    pub v1_b: i64,
    pub v1_c: i64,
    pub v1_c1: i64,
    pub v2_a: i64,
    pub v2_b: i64,
    pub v2_c: i64,
    pub v2_c1: i64,
    pub lu_d: i64,
}

/// The kit's size ranges of one sg13_lv device, least and most, in nm.
#[derive(Clone, Debug)]
pub struct Devices {
    pub finger_width: (i64, i64),
    pub length: (i64, i64),
}

/// The project's row template, in nm.
#[derive(Clone, Debug)]
pub struct Template {
    pub site_name: String,
    pub site_width: i64,
    pub height: i64,
    pub track_pitch: i64,
    pub first_signal_track: i64,
    pub last_signal_track: i64,
    pub nmos_gate_track: i64,
    pub tie_band_track: i64,
    pub pmos_gate_track: i64,
    pub rail_width: i64,
    pub substrate_tie: (i64, i64),
    pub substrate_psd: (i64, i64),
    pub nmos: (i64, i64),
    pub nwell_bottom: i64,
    pub tie_band: (i64, i64),
    pub pmos_psd_bottom: i64,
    pub pmos: (i64, i64),
    pub pmos_psd_top: i64,
    pub well_tie: (i64, i64),
    pub nwell_top: i64,
    pub nwell_overhang: i64,
    pub substrate_psd_overhang: i64,
    pub nmos_edge: i64,
    pub pmos_edge: i64,
    pub poly_edge: i64,
    pub metal_edge: i64,
    pub tap_width: i64,
    pub tap_bar: (i64, i64),
    pub strap_reach: i64,
}

/// How a diffusion net is drawn where two gates share it.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum NetKind {
    Supply,
    Internal,
    Signal,
}

#[derive(Clone, Debug)]
pub struct Tech {
    pub grid: i64,
    pub layers: BTreeMap<String, (i16, i16)>,
    pub rules: Rules,
    pub devices: Devices,
    pub template: Template,
}

fn nm(value: f64, grid: i64, what: &str, path: &Path) -> Result<i64> {
    let scaled = (value * 1000.0).round() as i64;
    if (value * 1000.0 - scaled as f64).abs() > 1e-6 || scaled % grid != 0 {
        return Err(Error::at(path, format!("{what} = {value} um is off the {grid} nm grid")));
    }
    Ok(scaled)
}

impl Tech {
    pub fn load(folder: &Path) -> Result<Tech> {
        let rules_path = folder.join("sg13g2.toml");
        let file: TechFile = read_toml(&rules_path)?;
        let grid = (file.grid * 1000.0).round() as i64;
        if grid <= 0 {
            return Err(Error::at(&rules_path, "grid must be positive"));
        }
        let rule = |name: &str| -> Result<i64> {
            let entry = file
                .rules
                .get(name)
                .ok_or_else(|| Error::at(&rules_path, format!("rule {name} is missing")))?;
            nm(entry.value, grid, name, &rules_path)
        };
        let area = |name: &str| -> Result<i64> {
            let entry = file
                .rules
                .get(name)
                .ok_or_else(|| Error::at(&rules_path, format!("rule {name} is missing")))?;
            let scaled = entry.value * 1e6;
            if entry.value <= 0.0 || (scaled - scaled.round()).abs() > 1e-3 {
                return Err(Error::at(&rules_path, format!("{name} = {} um2 is no whole number of nm2", entry.value)));
            }
            Ok(scaled.round() as i64)
        };
        let rules = Rules {
            nw_c: rule("NW.c")?,
            nw_d: rule("NW.d")?,
            nw_e: rule("NW.e")?,
            nw_f: rule("NW.f")?,
            act_a: rule("Act.a")?,
            act_b: rule("Act.b")?,
            act_c: rule("Act.c")?,
            gat_a: rule("Gat.a")?,
            gat_b: rule("Gat.b")?,
            gat_c: rule("Gat.c")?,
            gat_d: rule("Gat.d")?,
            psd_c: rule("pSD.c")?,
            psd_c1: rule("pSD.c1")?,
            psd_d: rule("pSD.d")?,
            psd_d1: rule("pSD.d1")?,
            psd_i: rule("pSD.i")?,
            psd_j: rule("pSD.j")?,
            cnt_a: rule("Cnt.a")?,
            cnt_b: rule("Cnt.b")?,
            cnt_c: rule("Cnt.c")?,
            cnt_d: rule("Cnt.d")?,
            cnt_e: rule("Cnt.e")?,
            cnt_f: rule("Cnt.f")?,
            m1_a: rule("M1.a")?,
            m1_b: rule("M1.b")?,
            m1_c1: rule("M1.c1")?,
            m1_e: rule("M1.e")?,
            m1_d: area("M1.d")?,
            m2_a: rule("M2.a")?,
            m2_b: rule("M2.b")?,
            m2_c: rule("M2.c")?,
            m2_c1: rule("M2.c1")?,
            m2_d: area("M2.d")?,
            m2_e: rule("M2.e")?,
            m3_a: rule("M3.a")?,
            m3_b: rule("M3.b")?,
            m3_c: rule("M3.c")?,
            m3_c1: rule("M3.c1")?,
            m3_d: area("M3.d")?,
            m3_e: rule("M3.e")?,
            v1_a: rule("V1.a")?,
            v1_b: rule("V1.b")?,
            v1_c: rule("V1.c")?,
            v1_c1: rule("V1.c1")?,
            v2_a: rule("V2.a")?,
            v2_b: rule("V2.b")?,
            v2_c: rule("V2.c")?,
            v2_c1: rule("V2.c1")?,
            lu_d: rule("LU.d")?,
        };
        let range = |name: &str| -> Result<(i64, i64)> {
            let entry = file
                .devices
                .get(name)
                .ok_or_else(|| Error::at(&rules_path, format!("devices.{name} is missing")))?;
            let least = nm(entry.least, grid, &format!("devices.{name}.least"), &rules_path)?;
            let most = nm(entry.most, grid, &format!("devices.{name}.most"), &rules_path)?;
            if least <= 0 || least > most {
                return Err(Error::at(&rules_path, format!("devices.{name} runs from {} to {} um", entry.least, entry.most)));
            }
            Ok((least, most))
        };
        let devices = Devices { finger_width: range("finger_width")?, length: range("length")? };
        for name in ["Activ", "GatPoly", "Cont", "Metal1", "Metal1_pin", "Metal1_label", "Via1", "Metal2", "Via2", "Metal3", "pSD", "NWell", "prBoundary"] {
            if !file.layers.contains_key(name) {
                return Err(Error::at(&rules_path, format!("layer {name} is missing")));
            }
        }
        let layers = file.layers.iter().map(|(name, pair)| (name.clone(), (pair[0], pair[1]))).collect();

        let template_path = folder.join("template.toml");
        let t: TemplateFile = read_toml(&template_path)?;
        let at = |value: f64, what: &str| nm(value, grid, what, &template_path);
        let pair = |value: [f64; 2], what: &str| -> Result<(i64, i64)> { Ok((at(value[0], what)?, at(value[1], what)?)) };
        let template = Template {
            site_name: t.site.name.clone(),
            site_width: at(t.site.width, "site.width")?,
            height: at(t.site.height, "site.height")?,
            track_pitch: at(t.tracks.pitch, "tracks.pitch")?,
            first_signal_track: t.tracks.first_signal,
            last_signal_track: t.tracks.last_signal,
            nmos_gate_track: t.tracks.nmos_gate,
            tie_band_track: t.tracks.tie_band,
            pmos_gate_track: t.tracks.pmos_gate,
            rail_width: at(t.rails.width, "rails.width")?,
            substrate_tie: pair(t.bands.substrate_tie, "bands.substrate_tie")?,
            substrate_psd: pair(t.bands.substrate_psd, "bands.substrate_psd")?,
            nmos: pair(t.bands.nmos, "bands.nmos")?,
            nwell_bottom: at(t.bands.nwell_bottom, "bands.nwell_bottom")?,
            tie_band: pair(t.bands.tie_band, "bands.tie_band")?,
            pmos_psd_bottom: at(t.bands.pmos_psd_bottom, "bands.pmos_psd_bottom")?,
            pmos: pair(t.bands.pmos, "bands.pmos")?,
            pmos_psd_top: at(t.bands.pmos_psd_top, "bands.pmos_psd_top")?,
            well_tie: pair(t.bands.well_tie, "bands.well_tie")?,
            nwell_top: at(t.bands.nwell_top, "bands.nwell_top")?,
            nwell_overhang: at(t.edges.nwell_overhang, "edges.nwell_overhang")?,
            substrate_psd_overhang: at(t.edges.substrate_psd_overhang, "edges.substrate_psd_overhang")?,
            nmos_edge: at(t.edges.nmos_activ, "edges.nmos_activ")?,
            pmos_edge: at(t.edges.pmos_activ, "edges.pmos_activ")?,
            poly_edge: at(t.edges.poly, "edges.poly")?,
            metal_edge: at(t.edges.metal, "edges.metal")?,
            tap_width: at(t.edges.tap_width, "edges.tap_width")?,
            tap_bar: pair(t.edges.tap_bar, "edges.tap_bar")?,
            strap_reach: at(t.straps.reach, "straps.reach")?,
        };
        let tech = Tech { grid, layers, rules, devices, template };
        let broken = tech.broken_relations();
        if !broken.is_empty() {
            return Err(Error::at(&template_path, format!("the template breaks: {}", broken.join("; "))));
        }
        Ok(tech)
    }

    pub fn layer(&self, name: &str) -> (i16, i16) {
        self.layers[name]
    }

    pub fn track_y(&self, track: i64) -> i64 {
        track * self.template.track_pitch
    }

    /// From a gate's centre to a contact column beside it: compact, or clear for a Metal1 post through the gate rows.
    pub fn contact_offset(&self, routable: bool) -> i64 {
        let r = &self.rules;
        if routable {
            self.pad_metal_half() + r.m1_b + r.m1_a / 2
        } else {
            r.gat_a / 2 + r.cnt_f + r.cnt_a / 2
        }
    }

    /// Centre-to-centre pitch of two gates that share a diffusion: without a contact, with one for a supply, or
    /// with one for a signal, which needs room for a post unless both gates are one net under one poly bar.
    pub fn share_pitch(&self, kind: NetKind, same_gate: bool) -> i64 {
        let r = &self.rules;
        match (kind, same_gate) {
            (NetKind::Internal, true) => r.gat_a + r.gat_b,
            (NetKind::Internal, false) => self.poly_pad() + r.gat_b,
            (NetKind::Supply, _) | (NetKind::Signal, true) => 2 * self.contact_offset(false),
            (NetKind::Signal, false) => 2 * self.contact_offset(true),
        }
    }

    /// Activ beyond a gate's centre at the end of a diffusion, with the end contact at the given offset.
    pub fn end_reach(&self, offset: i64) -> i64 {
        offset + self.rules.cnt_a / 2 + self.rules.cnt_c
    }

    /// Centre-to-centre pitch of two gates on either side of a diffusion break.
    pub fn break_pitch(&self, left_offset: i64, right_offset: i64) -> i64 {
        self.end_reach(left_offset) + self.rules.act_b + self.end_reach(right_offset)
    }

    /// Offset of the end contact for a net of this kind.
    pub fn end_offset(&self, kind: NetKind) -> i64 {
        self.contact_offset(kind != NetKind::Supply)
    }

    /// From the cell side to a row's Activ.
    pub fn side_margin(&self, pmos: bool) -> i64 {
        if pmos {
            self.template.pmos_edge
        } else {
            self.template.nmos_edge
        }
    }

    /// Half the width of a gate pad's Metal1, which has its end caps on the left and right.
    pub fn pad_metal_half(&self) -> i64 {
        self.rules.cnt_a / 2 + self.rules.m1_c1
    }

    /// Side of the square poly pad under a gate contact.
    pub fn poly_pad(&self) -> i64 {
        self.rules.cnt_a + 2 * self.rules.cnt_d
    }

    /// Whether a gate pad on this track keeps Gat.d with its poly and Cnt.e with its contact from the Activ of
    /// its own device, a finger of this width in the row of that polarity, and from the tie band. The row's Activ
    /// is bottom-aligned for NMOS and top-aligned for PMOS, so a narrow device leaves tracks free beside its pad
    /// row. Other devices of a placement can still rule out a track that this allows.
    pub fn pad_fits(&self, polarity: Polarity, track: i64, finger_width: i64) -> bool {
        let t = &self.template;
        let r = &self.rules;
        let y = self.track_y(track);
        let reach = (self.poly_pad() / 2 + r.gat_d).max(r.cnt_a / 2 + r.cnt_e);
        match polarity {
            Polarity::N => track < t.tie_band_track && y - reach >= t.nmos.0 + finger_width && y + reach <= t.tie_band.0,
            Polarity::P => track > t.tie_band_track && y + reach <= t.pmos.1 - finger_width && y - reach >= t.tie_band.1,
        }
    }

    /// The tracks on which a pad over a finger of this width may stand.
    pub fn pad_tracks(&self, polarity: Polarity, finger_width: i64) -> Vec<i64> {
        let top = self.template.height / self.template.track_pitch;
        (1..top).filter(|track| self.pad_fits(polarity, *track, finger_width)).collect()
    }

    /// Each relation of the template with its rule, as a message where it fails.
    pub fn broken_relations(&self) -> Vec<String> {
        let r = &self.rules;
        let t = &self.template;
        let contact = r.cnt_a;
        let pad = self.poly_pad();
        let nmos_gate_y = self.track_y(t.nmos_gate_track);
        let pmos_gate_y = self.track_y(t.pmos_gate_track);
        let band_y = self.track_y(t.tie_band_track);
        let pad_metal_half = contact / 2;
        let mut checks: Vec<(bool, String)> = vec![
            (t.height % t.track_pitch == 0, "height is a whole number of tracks".into()),
            (t.site_width % self.grid == 0 && t.height % self.grid == 0, "site on the grid".into()),
            (t.rail_width >= r.m1_a, "rail width (M1.a)".into()),
            (
                t.track_pitch * t.first_signal_track - r.m1_a / 2 - t.rail_width / 2 >= r.m1_e,
                "first signal track clears the VSS rail (M1.e)".into(),
            ),
            (
                t.height - t.track_pitch * t.last_signal_track - r.m1_a / 2 - t.rail_width / 2 >= r.m1_e,
                "last signal track clears the VDD rail (M1.e)".into(),
            ),
            (t.substrate_tie.1 - t.substrate_tie.0 >= contact + 2 * r.cnt_c, "substrate tie holds a contact (Cnt.c)".into()),
            (t.tie_band.1 - t.tie_band.0 >= r.act_a, "tie band width (Act.a)".into()),
            (self.end_reach(self.contact_offset(false)) - r.gat_a / 2 >= r.act_c, "Activ beyond the outer gate (Act.c)".into()),
            (t.substrate_tie.1 + r.psd_c1 <= t.substrate_psd.1, "pSD encloses the substrate tie (pSD.c1)".into()),
            (t.substrate_psd_overhang >= r.psd_c1, "pSD beyond the row end (pSD.c1)".into()),
            (t.nmos.0 - t.substrate_psd.1 >= r.psd_j, "NMOS gates clear the substrate pSD (pSD.j)".into()),
            (t.nmos.0 - t.substrate_psd.1 >= r.psd_d, "NMOS Activ clears the substrate pSD (pSD.d)".into()),
            (t.nwell_bottom - t.nmos.1 >= r.nw_d, "NMOS Activ clears the NWell (NW.d)".into()),
            (nmos_gate_y - contact / 2 - t.nmos.1 >= r.cnt_e, "NMOS gate contacts clear the NMOS Activ (Cnt.e)".into()),
            (
                nmos_gate_y - pad_metal_half - (t.nmos.1 - r.cnt_c + r.m1_c1) >= r.m1_b,
                "NMOS gate pads clear the NMOS contact stubs (M1.b)".into(),
            ),
            (t.tie_band.0 - (nmos_gate_y + pad / 2) >= r.gat_d, "tie band clears the NMOS gate pads (Gat.d)".into()),
            (t.tie_band.0 - t.nwell_bottom >= r.nw_e, "NWell encloses the tie band (NW.e)".into()),
            (t.tie_band.1 - t.tie_band.0 >= contact + 2 * r.cnt_c, "tie band holds a contact (Cnt.c)".into()),
            ((t.tie_band.0 + t.tie_band.1) / 2 == band_y, "tie band contacts on their track".into()),
            (t.pmos_psd_bottom - t.tie_band.1 >= r.psd_d1, "PMOS pSD clears the tie band (pSD.d1)".into()),
            ((pmos_gate_y - pad / 2) - t.tie_band.1 >= r.gat_d, "PMOS gate pads clear the tie band (Gat.d)".into()),
            (t.pmos.0 - (pmos_gate_y + contact / 2) >= r.cnt_e, "PMOS gate contacts clear the PMOS Activ (Cnt.e)".into()),
            (t.pmos.0 - (pmos_gate_y + pad / 2) >= r.gat_d, "PMOS gate pads clear the PMOS Activ (Gat.d)".into()),
            (
                (t.pmos.0 + r.cnt_c - r.m1_c1) - (pmos_gate_y + pad_metal_half) >= r.m1_b,
                "PMOS contact stubs clear the PMOS gate pads (M1.b)".into(),
            ),
            (t.pmos.0 - t.pmos_psd_bottom >= r.psd_i, "pSD encloses the PMOS gates from below (pSD.i)".into()),
            (t.pmos_psd_top - t.pmos.1 >= r.psd_i, "pSD encloses the PMOS gates from above (pSD.i)".into()),
            (t.well_tie.0 - t.pmos_psd_top >= r.psd_d1, "well tie clears the PMOS pSD (pSD.d1)".into()),
            (t.well_tie.0 - (t.pmos.1 + r.gat_c) >= r.gat_d, "PMOS end caps clear the well tie (Gat.d)".into()),
            (t.nmos.0 - r.gat_c - t.substrate_tie.1 >= r.gat_d, "NMOS end caps clear the substrate tie (Gat.d)".into()),
            (t.well_tie.0 + t.well_tie.1 == 2 * t.height, "well tie centred on the VDD rail".into()),
            (t.substrate_tie.0 + t.substrate_tie.1 == 0, "substrate tie centred on the VSS rail".into()),
            (t.nwell_top - t.well_tie.1 >= r.nw_e, "NWell encloses the well tie (NW.e)".into()),
            (t.nwell_overhang >= r.nw_e, "NWell beyond the row end (NW.e)".into()),
            (t.nwell_bottom - t.substrate_tie.1 >= r.nw_f, "NWell clears the substrate tie (NW.f)".into()),
            (t.pmos.0 - t.nwell_bottom >= r.nw_c, "NWell encloses the PMOS Activ (NW.c)".into()),
            (2 * t.nmos_edge >= r.act_b, "NMOS Activ of two neighbours (Act.b)".into()),
            (t.pmos_edge >= r.psd_c, "PMOS Activ beside a tap, which has no pSD (pSD.c)".into()),
            (2 * t.poly_edge >= r.gat_b, "poly of two neighbours (Gat.b)".into()),
            (2 * t.metal_edge >= r.m1_b, "Metal1 of two neighbours (M1.b)".into()),
            (t.tap_bar.1 - t.tap_bar.0 >= contact + 2 * r.cnt_c, "tap bar holds a contact (Cnt.c)".into()),
            (t.tap_width % t.site_width == 0, "tap width is a whole number of sites".into()),
            (t.tap_bar.0 >= r.psd_d1 && t.tap_width - t.tap_bar.1 >= r.psd_d1, "tap bar clears a neighbour's pSD (pSD.d1)".into()),
            (
                t.tap_bar.0 + t.pmos_edge >= r.act_b && t.tap_width - t.tap_bar.1 + t.pmos_edge >= r.act_b,
                "tap bar clears a neighbour's PMOS Activ (Act.b)".into(),
            ),
            (t.tap_bar.0 + t.tap_width - t.tap_bar.1 >= r.act_b, "tap bars of two neighbouring taps (Act.b)".into()),
            (t.strap_reach < r.lu_d, "strap reach within LU.d".into()),
        ];
        checks.retain(|(held, _)| !held);
        checks.into_iter().map(|(_, what)| what).collect()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn tech() -> Tech {
        Tech::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tech")).unwrap()
    }

    /// The tech folder with its rules file changed, loaded from a scratch copy.
    fn load_changed(name: &str, change: impl Fn(String) -> String) -> Result<Tech> {
        let source = Path::new(env!("CARGO_MANIFEST_DIR")).join("tech");
        let folder = std::env::temp_dir().join(format!("opril-tech-{}-{name}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        std::fs::copy(source.join("template.toml"), folder.join("template.toml")).unwrap();
        let text = std::fs::read_to_string(source.join("sg13g2.toml")).unwrap();
        std::fs::write(folder.join("sg13g2.toml"), change(text)).unwrap();
        let loaded = Tech::load(&folder);
        std::fs::remove_dir_all(&folder).unwrap();
        if let Err(error) = &loaded {
            println!("{error}");
        }
        loaded
    }

    #[test]
    fn device_ranges_in_nm() {
        let tech = tech();
        assert_eq!(tech.devices.finger_width, (150, 10000));
        assert_eq!(tech.devices.length, (130, 10000));
    }

    #[test]
    fn device_ranges_must_be_whole_and_ordered() {
        let error = load_changed("missing", |text| text.replace("[devices.length]", "[devices.size]")).unwrap_err();
        assert!(error.message.contains("devices.length is missing"), "{error}");
        let error = load_changed("reversed", |text| text.replace("least = 0.13\nmost = 10.0", "least = 10.0\nmost = 0.13")).unwrap_err();
        assert!(error.message.contains("devices.length runs from 10 to 0.13 um"), "{error}");
        let error = load_changed("off_grid", |text| text.replace("least = 0.15", "least = 0.151")).unwrap_err();
        assert!(error.message.contains("devices.finger_width.least = 0.151 um is off the 5 nm grid"), "{error}");
        let error = load_changed("garbled", |text| text.replace("least = 0.15", "least = \"0.15 um\"")).unwrap_err();
        assert!(error.message.contains("cannot parse: invalid type: string"), "{error}");
        assert!(load_changed("equal", |text| text.replace("least = 0.13\nmost = 10.0", "least = 0.13\nmost = 0.13")).is_ok());
    }

    #[test]
    fn template_holds_every_relation() {
        assert!(tech().broken_relations().is_empty());
    }

    #[test]
    fn band_moved_down_by_one_grid_breaks_nwell_enclosure() {
        let mut tech = tech();
        tech.template.tie_band.0 -= 5;
        tech.template.tie_band.1 -= 5;
        let broken = tech.broken_relations();
        assert!(broken.iter().any(|what| what.contains("NW.e")), "{broken:?}");
    }

    #[test]
    fn pitches_follow_the_contact_rules() {
        let tech = tech();
        assert_eq!(tech.contact_offset(false), 255);
        assert_eq!(tech.contact_offset(true), 390);
        assert_eq!(tech.share_pitch(NetKind::Supply, false), 510);
        assert_eq!(tech.share_pitch(NetKind::Signal, true), 510);
        assert_eq!(tech.share_pitch(NetKind::Signal, false), 780);
        assert_eq!(tech.share_pitch(NetKind::Internal, true), 310);
        assert_eq!(tech.share_pitch(NetKind::Internal, false), 480);
        assert_eq!(tech.break_pitch(255, 255), 1020);
        assert_eq!(tech.break_pitch(390, 255), 1155);
    }
}
