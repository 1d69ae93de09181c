// Cell drawing on the row template

use std::collections::{BTreeMap, BTreeSet};

use crate::error::{Error, Result};
use crate::geom::{Cell, Label, Layer, Pin, PinDirection, PinUse, Rect};
use crate::recipe::{Direction, Source, SUPPLIES};
use crate::spice::Polarity;
use crate::stage::{StageModel, Variant};
use crate::tech::Tech;

const VDD: &str = "VDD";
const VSS: &str = "VSS";

/// Rails, ties, tie band, wells, implant and boundary, common to every row cell.
fn frame(tech: &Tech, cell: &mut Cell, pmos_implant: bool) {
    let t = &tech.template;
    let r = &tech.rules;
    let (width, height) = (cell.width, cell.height);

    // rails
    cell.wire(Layer::Metal1, Rect::new(0, -t.rail_width / 2, width, t.rail_width / 2), VSS);
    cell.wire(Layer::Metal1, Rect::new(0, height - t.rail_width / 2, width, height + t.rail_width / 2), VDD);

    // substrate tie, well tie and tie band
    cell.wire(Layer::Activ, Rect::new(0, t.substrate_tie.0, width, t.substrate_tie.1), VSS);
    cell.add(
        Layer::PSd,
        Rect::new(-t.substrate_psd_overhang, t.substrate_psd.0, width + t.substrate_psd_overhang, t.substrate_psd.1),
    );
    cell.wire(Layer::Activ, Rect::new(0, t.well_tie.0, width, t.well_tie.1), VDD);
    cell.wire(Layer::Activ, Rect::new(0, t.tie_band.0, width, t.tie_band.1), VDD);

    // tie contacts, one in each site
    let mut x = t.site_width / 2;
    while x < width {
        cell.wire(Layer::Cont, Rect::centred(x, 0, r.cnt_a, r.cnt_a), VSS);
        cell.wire(Layer::Cont, Rect::centred(x, height, r.cnt_a, r.cnt_a), VDD);
        x += t.site_width;
    }

    // well and implant
    cell.add(Layer::NWell, Rect::new(-t.nwell_overhang, t.nwell_bottom, width + t.nwell_overhang, t.nwell_top));
    if pmos_implant {
        cell.add(Layer::PSd, Rect::new(0, t.pmos_psd_bottom, width, t.pmos_psd_top));
    }
    cell.add(Layer::Boundary, Rect::new(0, 0, width, height));
}

/// A contact on the tie band and a Metal1 strap from it up to the VDD rail or a VDD contact column.
fn strap(tech: &Tech, cell: &mut Cell, x: i64, top: i64) {
    let r = &tech.rules;
    let band_y = tech.track_y(tech.template.tie_band_track);
    cell.wire(Layer::Cont, Rect::centred(x, band_y, r.cnt_a, r.cnt_a), VDD);
    cell.wire(Layer::Metal1, Rect::new(x - r.m1_a / 2, band_y - r.cnt_a / 2 - r.m1_c1, x + r.m1_a / 2, top), VDD);
}

fn supply_pins(cell: &mut Cell) {
    let (width, height) = (cell.width, cell.height);
    for (name, usage, y) in [(VDD, PinUse::Power, height), (VSS, PinUse::Ground, 0)] {
        let rects = cell.net_shapes(Layer::Metal1, name).into_iter().map(|rect| (Layer::Metal1, rect)).collect();
        cell.pins.insert(name.to_string(), Pin { direction: PinDirection::Inout, usage, rects, gate_area: None });
        cell.labels.push(Label { layer: Layer::Metal1, x: width / 2, y, text: name.to_string() });
    }
}

pub fn tap(tech: &Tech, source: &Source) -> Cell {
    let t = &tech.template;
    let r = &tech.rules;
    let mut cell = Cell::new(&source.recipe.cell, t.tap_width, t.height);
    frame(tech, &mut cell, false);

    // N+ bar that closes the ring of ties
    let x = (t.tap_bar.0 + t.tap_bar.1) / 2;
    cell.wire(Layer::Activ, Rect::new(t.tap_bar.0, t.tie_band.0, t.tap_bar.1, t.well_tie.1), VDD);
    let band_y = tech.track_y(t.tie_band_track);
    let step = r.cnt_a + r.cnt_b;
    let mut y = band_y + step;
    while y + step <= t.height {
        cell.wire(Layer::Cont, Rect::centred(x, y, r.cnt_a, r.cnt_a), VDD);
        y += step;
    }
    strap(tech, &mut cell, x, t.height);
    supply_pins(&mut cell);
    cell.pin_order = source.schematic.ports.clone();
    cell
}

pub fn fill(tech: &Tech, source: &Source) -> Cell {
    let t = &tech.template;
    let mut cell = Cell::new(&source.recipe.cell, t.site_width, t.height);
    frame(tech, &mut cell, true);
    strap(tech, &mut cell, t.site_width / 2, t.height);
    supply_pins(&mut cell);
    cell.pin_order = source.schematic.ports.clone();
    cell
}

/// A diffusion column between or beside gates.
#[derive(Clone, Debug)]
struct Diffusion {
    polarity: Polarity,
    x: i64,
    net: String,
    contacted: bool,
    /// Contact rows: (bottom, top) of the lowest and highest contact.
    span: (i64, i64),
}

/// A vertical Metal1 wire across the gap between the two device bands.
#[derive(Clone, Debug)]
struct Riser {
    x: i64,
    net: String,
    /// Whether it carries gate pads at both gate contact rows.
    padded: bool,
}

pub fn logic(tech: &Tech, source: &Source, stages: &[(StageModel, Variant)]) -> Result<Cell> {
    let t = &tech.template;
    let r = &tech.rules;
    let fail = |message: String| Err(Error::at(&source.recipe_path, message));
    let [(model, variant)] = stages else {
        return fail(format!("{} stages need the row model, which this generator does not have yet", stages.len()));
    };
    let width = variant.sites * t.site_width;
    let offset = (width - variant.width) / 2 / tech.grid * tech.grid;
    let mut cell = Cell::new(&source.recipe.cell, width, t.height);
    frame(tech, &mut cell, true);

    let nmos_gate_y = tech.track_y(t.nmos_gate_track);
    let pmos_gate_y = tech.track_y(t.pmos_gate_track);
    let pad = tech.poly_pad();
    let step = r.cnt_a + r.cnt_b;
    let column_x = |column: i64| offset + variant.columns[column as usize];

    // devices, row by row
    let mut diffusions: Vec<Diffusion> = Vec::new();
    let mut gates: BTreeMap<(Polarity, String), Vec<i64>> = BTreeMap::new();
    for polarity in model.rows() {
        let row = model.ordered(variant, polarity);
        let mut index = 0;
        while index < row.len() {
            // a run of fingers that share diffusion
            let mut end = index;
            while end + 1 < row.len() && row[end].0.right(row[end].1) == row[end + 1].0.left(row[end + 1].1) && row[end].0.width == row[end + 1].0.width {
                end += 1;
            }
            let finger_width = row[index].0.width;
            if finger_width < r.cnt_a + 2 * r.cnt_c {
                return fail(format!("{} is {finger_width} nm wide, too narrow for a contact", row[index].0.device));
            }
            let (bottom, top) = match polarity {
                Polarity::N => (t.nmos.1 - finger_width, t.nmos.1),
                Polarity::P => (t.pmos.0, t.pmos.0 + finger_width),
            };
            if bottom < t.nmos.0 && polarity == Polarity::N || top > t.pmos.1 && polarity == Polarity::P {
                return fail(format!("{} is {finger_width} nm wide, wider than its band", row[index].0.device));
            }
            let first = column_x(index as i64);
            let last = column_x(end as i64);
            let reach = r.gat_a / 2 + tech.end_extension();
            cell.add(Layer::Activ, Rect::new(first - reach, bottom, last + reach, top));

            // contacts from the gap side outwards
            let count = (finger_width - 2 * r.cnt_c - r.cnt_a) / step + 1;
            let span = match polarity {
                Polarity::N => (top - r.cnt_c - r.cnt_a - (count - 1) * step, top - r.cnt_c),
                Polarity::P => (bottom + r.cnt_c, bottom + r.cnt_c + r.cnt_a + (count - 1) * step),
            };
            let mut column = |x: i64, net: &str, contacted: bool| {
                diffusions.push(Diffusion { polarity, x, net: net.to_string(), contacted, span });
            };
            column(first - reach + r.cnt_c + r.cnt_a / 2, row[index].0.left(row[index].1), true);
            for between in index..end {
                let net = row[between].0.right(row[between].1);
                let x = (column_x(between as i64) + column_x(between as i64 + 1)) / 2 / tech.grid * tech.grid;
                column(x, net, !model.internal.contains(net));
            }
            column(last + reach - r.cnt_c - r.cnt_a / 2, row[end].0.right(row[end].1), true);

            for (position, (one, _)) in row.iter().enumerate().take(end + 1).skip(index) {
                gates.entry((polarity, one.gate.clone())).or_default().push(column_x(position as i64));
            }
            index = end + 1;
        }
    }

    // contacts and their stubs
    for one in diffusions.iter().filter(|one| one.contacted) {
        let mut y = one.span.0;
        while y + r.cnt_a <= one.span.1 {
            cell.wire(Layer::Cont, Rect::new(one.x - r.cnt_a / 2, y, one.x + r.cnt_a / 2, y + r.cnt_a), &one.net);
            y += step;
        }
        let (mut low, mut high) = (one.span.0 - r.m1_c1, one.span.1 + r.m1_c1);
        match (one.polarity, one.net.as_str()) {
            (Polarity::N, VSS) => low = 0,
            (Polarity::P, VDD) => high = t.height,
            (Polarity::N, VDD) | (Polarity::P, VSS) => {
                return fail(format!("{} reaches a {:?} diffusion, which the template cannot tie", one.net, one.polarity))
            }
            _ => {}
        }
        cell.wire(Layer::Metal1, Rect::new(one.x - r.m1_a / 2, low, one.x + r.m1_a / 2, high), &one.net);
    }

    // nets that cross the gap from an NMOS to a PMOS diffusion
    let mut risers: Vec<Riser> = Vec::new();
    let signal_nets: BTreeSet<&str> = diffusions
        .iter()
        .filter(|one| one.contacted && !SUPPLIES.contains(&one.net.as_str()))
        .map(|one| one.net.as_str())
        .collect();
    for net in &signal_nets {
        let sides: Vec<Vec<&Diffusion>> = [Polarity::N, Polarity::P]
            .iter()
            .map(|polarity| diffusions.iter().filter(|one| one.contacted && one.net == *net && one.polarity == *polarity).collect())
            .collect();
        match (sides[0].as_slice(), sides[1].as_slice()) {
            ([lower], [upper]) if lower.x == upper.x => {
                let bottom = lower.span.1 + r.m1_c1;
                let top = upper.span.0 - r.m1_c1;
                cell.wire(Layer::Metal1, Rect::new(lower.x - r.m1_a / 2, bottom, lower.x + r.m1_a / 2, top), net);
                risers.push(Riser { x: lower.x, net: net.to_string(), padded: false });
            }
            _ => {
                return fail(format!(
                    "the net {net} needs more than one straight riser; its wiring needs the track model, which this generator does not have yet"
                ))
            }
        }
    }

    // straps on VDD diffusions of the PMOS row
    let clear = |x: i64, risers: &[Riser], gap: i64| risers.iter().all(|one| (one.x - x).abs() >= gap);
    let riser_gap = r.m1_a + r.m1_b;
    let pad_gap = r.m1_a / 2 + r.m1_c1 + r.cnt_a / 2 + r.m1_b + r.m1_a / 2;
    let mut candidates: Vec<i64> = diffusions
        .iter()
        .filter(|one| one.polarity == Polarity::P && one.net == VDD && one.contacted)
        .map(|one| one.x)
        .filter(|x| clear(*x, &risers, riser_gap))
        .collect();
    candidates.sort_by_key(|x| ((*x).max(width - *x), *x));
    let Some(&strap_x) = candidates.first() else {
        return fail("no VDD diffusion of the PMOS row is free for the tie band's strap".into());
    };
    if strap_x.max(width - strap_x) > t.strap_reach {
        return fail(format!("one strap at {strap_x} nm leaves part of the tie band beyond {} nm", t.strap_reach));
    }
    let strap_top = diffusions
        .iter()
        .find(|one| one.polarity == Polarity::P && one.x == strap_x)
        .map(|one| one.span.0)
        .expect("strap on a diffusion");
    strap(tech, &mut cell, strap_x, strap_top);
    let straps = [strap_x];

    // gate jumpers across the tie band
    let gate_nets: BTreeSet<String> = gates.keys().map(|(_, net)| net.clone()).collect();
    let mut pads: BTreeMap<String, i64> = BTreeMap::new();
    let mut bars: Vec<(Polarity, (i64, i64))> = Vec::new();
    let pad_metal = r.cnt_a / 2 + r.m1_c1;
    for net in gate_nets {
        let lower = gates.get(&(Polarity::N, net.clone())).cloned().unwrap_or_default();
        let upper = gates.get(&(Polarity::P, net.clone())).cloned().unwrap_or_default();
        if lower.is_empty() || upper.is_empty() {
            return fail(format!("the gate net {net} lies in one row only; its wiring needs the track model"));
        }
        let all: Vec<i64> = lower.iter().chain(&upper).copied().collect();
        let centre = all.iter().sum::<i64>() / all.len() as i64;
        let mut spots: Vec<i64> = diffusions.iter().map(|one| one.x).chain(all.iter().copied()).collect();
        spots.sort_by_key(|x| ((x - centre).abs(), *x));
        spots.dedup();
        let inside = |x: i64| x - pad_metal >= t.metal_edge && x - pad / 2 >= t.poly_edge && width - x - pad / 2 >= t.poly_edge;
        let bar = |row: &[i64], x: i64| {
            let low = (row.iter().copied().min().unwrap() - r.gat_a / 2).min(x - pad / 2);
            let high = (row.iter().copied().max().unwrap() + r.gat_a / 2).max(x + pad / 2);
            (low, high)
        };

        // poly bars keep clear of other nets' bars and of their gates, which end inside the gate row
        let clear_of_poly = |polarity: Polarity, span: (i64, i64)| {
            let gate_ends = gates
                .iter()
                .filter(|((row, other), _)| *row == polarity && *other != net)
                .flat_map(|(_, list)| list.iter().map(|x| (x - r.gat_a / 2, x + r.gat_a / 2)));
            bars.iter()
                .filter(|(row, _)| *row == polarity)
                .map(|(_, span)| *span)
                .chain(gate_ends)
                .all(|(low, high)| span.1 + r.gat_b <= low || high + r.gat_b <= span.0)
        };
        let spot = spots.into_iter().find(|x| {
            clear(*x, &risers, pad_gap)
                && straps.iter().all(|strap| (strap - x).abs() >= pad_gap)
                && pads.values().all(|other| (other - x).abs() >= 2 * pad_metal + r.m1_b)
                && inside(*x)
                && clear_of_poly(Polarity::N, bar(&lower, *x))
                && clear_of_poly(Polarity::P, bar(&upper, *x))
        });
        let Some(x) = spot else {
            return fail(format!("no place is free for the jumper of {net}"));
        };
        pads.insert(net.clone(), x);
        risers.push(Riser { x, net: net.clone(), padded: true });
        for (polarity, row, y) in [(Polarity::N, &lower, nmos_gate_y), (Polarity::P, &upper, pmos_gate_y)] {
            let span = bar(row, x);
            bars.push((polarity, span));
            cell.add(Layer::GatPoly, Rect::new(span.0, y - pad / 2, span.1, y + pad / 2));
            cell.wire(Layer::Cont, Rect::centred(x, y, r.cnt_a, r.cnt_a), &net);
            cell.wire(Layer::Metal1, Rect::new(x - pad_metal, y - r.cnt_a / 2, x + pad_metal, y + r.cnt_a / 2), &net);
        }
        cell.wire(Layer::Metal1, Rect::new(x - r.m1_a / 2, nmos_gate_y - r.cnt_a / 2, x + r.m1_a / 2, pmos_gate_y + r.cnt_a / 2), &net);
    }

    // gate poly from each finger to its net's bar
    for polarity in model.rows() {
        for (index, (one, _)) in model.ordered(variant, polarity).iter().enumerate() {
            let x = column_x(index as i64);
            let (low, high) = match polarity {
                Polarity::N => (t.nmos.1 - one.width - r.gat_c, nmos_gate_y),
                Polarity::P => (pmos_gate_y, t.pmos.0 + one.width + r.gat_c),
            };
            cell.add(Layer::GatPoly, Rect::new(x - r.gat_a / 2, low, x + r.gat_a / 2, high));
        }
    }

    // pins
    supply_pins(&mut cell);
    for (name, pin) in &source.recipe.pins {
        let y = tech.track_y(pin.track);
        match pin.direction {
            Direction::Input => {
                if pin.track != t.nmos_gate_track && pin.track != t.pmos_gate_track {
                    return fail(format!("input {name} is on track {}; inputs are reached at their gate pads", pin.track));
                }
                let x = *pads.get(name).ok_or_else(|| Error::at(&source.recipe_path, format!("input {name} drives no gate")))?;
                cell.labels.push(Label { layer: Layer::Metal1, x, y, text: name.clone() });
            }
            Direction::Output => {
                let Some(riser) = risers.iter().find(|one| &one.net == name && !one.padded) else {
                    return fail(format!("output {name} has no riser across the gap"));
                };
                if y <= t.nmos.1 || y >= t.pmos.0 {
                    return fail(format!("output {name} is on track {}, off its riser", pin.track));
                }
                let (left, right) = free_span(tech, &cell, name, y, riser.x);
                if right - left < t.site_width {
                    return fail(format!("output {name} has only {} nm of track {} for its pin", right - left, pin.track));
                }
                cell.wire(Layer::Metal1, Rect::new(left, y - r.m1_a / 2, right, y + r.m1_a / 2), name);
                cell.labels.push(Label { layer: Layer::Metal1, x: riser.x, y, text: name.clone() });
            }
        }
        let rects = cell.net_shapes(Layer::Metal1, name).into_iter().map(|rect| (Layer::Metal1, rect)).collect();
        let gate_area = source
            .schematic
            .devices
            .iter()
            .filter(|one| &one.gate == name)
            .map(|one| one.width as f64 * one.length as f64 * 1e-6)
            .sum::<f64>();
        let direction = match pin.direction {
            Direction::Input => PinDirection::Input,
            Direction::Output => PinDirection::Output,
        };
        let gate_area = (gate_area > 0.0).then_some(gate_area);
        cell.pins.insert(name.clone(), Pin { direction, usage: PinUse::Signal, rects, gate_area });
    }
    cell.pin_order = source.schematic.ports.clone();
    Ok(cell)
}

/// The widest stretch of a track around x that clears every Metal1 shape of other nets.
fn free_span(tech: &Tech, cell: &Cell, net: &str, y: i64, x: i64) -> (i64, i64) {
    let r = &tech.rules;
    let (low, high) = (y - r.m1_a / 2 - r.m1_b, y + r.m1_a / 2 + r.m1_b);
    let mut left = tech.template.metal_edge;
    let mut right = cell.width - tech.template.metal_edge;
    for (layer, rect, owner) in &cell.shapes {
        if *layer != Layer::Metal1 || owner.as_deref() == Some(net) || rect.y1 <= low || rect.y0 >= high {
            continue;
        }
        if rect.x1 <= x {
            left = left.max(rect.x1 + r.m1_b);
        } else if rect.x0 >= x {
            right = right.min(rect.x0 - r.m1_b);
        }
    }
    let grid = tech.grid;
    (((left + grid - 1) / grid) * grid, (right / grid) * grid)
}
