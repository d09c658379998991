use crate::drawing::Drawing;
use crate::geometry::{Nm, Rect};
use crate::ring::RingKind;
use crate::tech::*;

/// A shape of a cell, sorted by what a ring or a neighbouring copy must keep from it.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Feature {
    NDiff,
    PDiff,
    NTap,
    PTap,
    Poly,
    /// The whole strip of a poly resistor, heads included.
    ResistorPoly,
    Rpm,
    Npc,
    Nsdm,
    Psdm,
    Nwell,
    PnpMarker,
    Hvi,
    DiffLicon,
    PolyLicon,
    Li,
    Mcon,
    Met1,
    /// The diffusion and poly fill blocks, which Magic reads as an obstruction of active.
    ActiveBlock,
    MetalBlock,
}

/// The layers of a ring, each reaching a fixed distance past the tap's inner edge.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum RingLayer {
    Tap,
    Implant,
    Nwell,
    Licon,
    Li,
    Mcon,
    Met1,
}

/// What a cell holds, as far as a ring around it or a copy beside it cares.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Surroundings {
    /// hvi covers every diffusion and tap of the cell.
    pub thick: bool,
    /// The outermost nwell is the net of a power port, and holds every diffusion and tap.
    pub power_well: bool,
    /// The implant that reaches furthest out, if one holds the other and every diffusion and tap.
    pub outer_implant: Option<Layer>,
    /// The metal fill blocks cover all of the cell's li and metal.
    pub metal_blocks_outside: bool,
}

/// What a ring keeps from a feature of the cell inside it.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Clearance {
    /// The ring's layer stays this far from the feature.
    Space(RingLayer, Rule),
    /// The ring's own shapes of that layer join the feature.
    Merge,
    /// The tap stays off the feature, which has no spacing.
    Apart,
}

/// The nwell over an n ring's tap (difftap.19 under hvi, difftap.10 without).
pub fn ring_well_enclosure(thick: bool) -> Rule {
    if thick {
        NWELL_ENCLOSES_MV_NTAP
    } else {
        NWELL_ENCLOSES_NTAP
    }
}

/// How far a ring layer reaches in past the tap's inner edge. The ring is one contact wide, so its
/// contacts are flush with the tap, and the metal 1 strap encloses them by met1.4.
pub fn ring_reach(layer: RingLayer, thick: bool) -> Nm {
    match layer {
        RingLayer::Tap | RingLayer::Licon | RingLayer::Li | RingLayer::Mcon => 0,
        RingLayer::Implant => IMPLANT_ENCLOSES_DIFF.value,
        RingLayer::Nwell => ring_well_enclosure(thick).value,
        RingLayer::Met1 => MET1_ENCLOSES_MCON.value,
    }
}

/// The ring table: what a p or n ring keeps from each feature of the cell inside.
pub fn ring_clearances(kind: RingKind, inside: &Surroundings, feature: Feature) -> Vec<Clearance> {
    use Clearance::*;
    use Feature::*;
    let thick = inside.thick;
    let own_implant = match kind {
        RingKind::P => Layer::Psdm,
        RingKind::N => Layer::Nsdm,
    };
    let implant = |layer: Layer| {
        if layer != own_implant {
            vec![Space(RingLayer::Tap, IMPLANT_ENCLOSES_DIFF)]
        } else if inside.outer_implant == Some(layer) {
            vec![Merge]
        } else {
            vec![Space(RingLayer::Implant, IMPLANT_SPACE)]
        }
    };
    match (kind, feature) {
        (_, Nsdm) => implant(Layer::Nsdm),
        (_, Psdm) => implant(Layer::Psdm),
        (_, Hvi) | (_, MetalBlock) => vec![Merge],
        (_, ActiveBlock) => vec![Apart],
        (_, Poly) => vec![Space(RingLayer::Tap, POLY_TO_TAP)],
        (_, Npc) => vec![Space(RingLayer::Licon, DIFF_LICON_TO_NPC)],
        (_, DiffLicon) => vec![Space(RingLayer::Licon, LICON_SPACE)],
        (_, Li) => vec![Space(RingLayer::Li, LI_SPACE)],
        (_, Mcon) => vec![Space(RingLayer::Mcon, MCON_SPACE)],
        (_, Met1) => vec![Space(RingLayer::Met1, MET1_SPACE)],
        (RingKind::P, PTap) | (RingKind::N, NTap) => vec![Space(RingLayer::Tap, DIFFTAP_SPACE)],

        (RingKind::P, NDiff) => vec![Space(RingLayer::Tap, if thick { MV_NDIFF_TO_MV_PTAP } else { DIFFTAP_SPACE })],
        (RingKind::P, PDiff) | (RingKind::P, NTap) => vec![Space(RingLayer::Tap, if thick { MV_NWELL_DIFF_TO_PTAP } else { DIFFTAP_SPACE })],
        (RingKind::P, ResistorPoly) => vec![Space(RingLayer::Tap, POLY_RESISTOR_TO_DIFF)],
        (RingKind::P, Rpm) => Vec::new(),
        (RingKind::P, Nwell) | (RingKind::P, PnpMarker) => vec![Space(RingLayer::Tap, PTAP_TO_NWELL)],
        (RingKind::P, PolyLicon) => vec![Space(RingLayer::Tap, POLY_LICON_TO_PDIFF)],

        (RingKind::N, NDiff) => vec![Space(RingLayer::Tap, DIFFTAP_SPACE), Space(RingLayer::Nwell, NDIFF_TO_NWELL)],
        (RingKind::N, PDiff) => vec![Space(RingLayer::Tap, DIFFTAP_SPACE)],
        (RingKind::N, PTap) if thick => vec![Space(RingLayer::Tap, MV_NWELL_DIFF_TO_PTAP), Space(RingLayer::Nwell, PTAP_TO_NWELL)],
        (RingKind::N, PTap) => vec![Space(RingLayer::Tap, DIFFTAP_SPACE), Space(RingLayer::Nwell, PTAP_TO_NWELL)],
        (RingKind::N, ResistorPoly) => vec![Space(RingLayer::Tap, POLY_RESISTOR_TO_DIFF)],
        (RingKind::N, Rpm) => vec![Space(RingLayer::Tap, RPM_TO_NDIFF)],
        (RingKind::N, Nwell) | (RingKind::N, PnpMarker) if inside.power_well => vec![Merge],
        (RingKind::N, Nwell) | (RingKind::N, PnpMarker) => vec![Space(RingLayer::Nwell, if thick { MV_NWELL_SPACE } else { NWELL_SPACE })],
        (RingKind::N, PolyLicon) => vec![Space(RingLayer::Tap, POLY_LICON_TO_DIFF)],
    }
}

/// The distance from the ring tap's inner edge that a feature needs, the largest of its clearances.
pub fn ring_clearance(kind: RingKind, inside: &Surroundings, feature: Feature) -> Option<Nm> {
    ring_clearances(kind, inside, feature)
        .into_iter()
        .filter_map(|clearance| match clearance {
            // a shared well leaves the ring's nwell to the inner cell
            Clearance::Space(RingLayer::Nwell, _) if kind == RingKind::P || inside.power_well => None,
            Clearance::Space(layer, rule) => Some(ring_reach(layer, inside.thick) + rule.value),
            Clearance::Apart => Some(0),
            Clearance::Merge => None,
        })
        .max()
}

/// What two copies of a cell side by side keep between their shapes of one layer.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Copies {
    Space(Rule),
    /// Joined by a bridge across any gap, or only across one narrower than the rule.
    Merge(Option<Rule>),
    Free,
}

/// The array table: the spacing between neighbouring copies, layer by layer.
pub fn copy_rule(layer: Layer, tile: &Surroundings) -> Copies {
    use Copies::*;
    match layer {
        Layer::Diff | Layer::Tap => Space(DIFFTAP_SPACE),
        Layer::Poly => Space(POLY_SPACE),
        Layer::PolyRes => Free,
        Layer::Licon => Space(LICON_SPACE),
        Layer::Npc => Space(NPC_SPACE),
        Layer::Li => Space(LI_SPACE),
        Layer::Mcon => Space(MCON_SPACE),
        Layer::Met1 => Space(MET1_SPACE),
        Layer::Via => Space(VIA_SPACE),
        Layer::Met2 => Space(MET2_SPACE),
        Layer::Via2 => Space(VIA2_SPACE),
        Layer::Met3 => Space(MET3_SPACE),
        Layer::Rpm => Space(RPM_SPACE),
        Layer::Nsdm | Layer::Psdm if tile.outer_implant == Some(layer) => Merge(Some(IMPLANT_SPACE)),
        Layer::Nsdm | Layer::Psdm => Space(IMPLANT_SPACE),
        Layer::Hvi if tile.thick => Merge(Some(HVI_SPACE)),
        Layer::Hvi => Space(HVI_SPACE),
        Layer::Nwell if tile.power_well => Merge(Some(if tile.thick { MV_NWELL_SPACE } else { NWELL_SPACE })),
        Layer::Nwell | Layer::PnpId => Space(if tile.thick { MV_NWELL_SPACE } else { NWELL_SPACE }),
        Layer::FillObsFom | Layer::FillObsPoly => Free,
        Layer::FillObsM1 | Layer::FillObsM2 | Layer::FillObsM3 | Layer::FillObsM4 | Layer::FillObsM5 if tile.metal_blocks_outside => Merge(None),
        Layer::FillObsM1 | Layer::FillObsM2 | Layer::FillObsM3 | Layer::FillObsM4 | Layer::FillObsM5 => Free,
    }
}

pub const LAYERS: [Layer; 26] = [
    Layer::Nwell,
    Layer::Diff,
    Layer::Tap,
    Layer::Poly,
    Layer::PolyRes,
    Layer::Licon,
    Layer::Npc,
    Layer::Li,
    Layer::Mcon,
    Layer::Met1,
    Layer::Via,
    Layer::Met2,
    Layer::Via2,
    Layer::Met3,
    Layer::Nsdm,
    Layer::Psdm,
    Layer::Hvi,
    Layer::Rpm,
    Layer::PnpId,
    Layer::FillObsFom,
    Layer::FillObsPoly,
    Layer::FillObsM1,
    Layer::FillObsM2,
    Layer::FillObsM3,
    Layer::FillObsM4,
    Layer::FillObsM5,
];

/// The box of every shape of one layer, through the instances.
pub fn extent(drawing: &Drawing, layer: Layer) -> Option<Rect> {
    drawing.flat(layer).into_iter().reduce(|total, rect| total.union(&rect))
}

pub fn intersection(a: &Rect, b: &Rect) -> Rect {
    Rect { x0: a.x0.max(b.x0), y0: a.y0.max(b.y0), x1: a.x1.min(b.x1), y1: a.y1.min(b.y1) }
}

/// Edge to edge distance along x and along y, zero where the two overlap or touch in that direction.
pub fn gaps(a: &Rect, b: &Rect) -> (Nm, Nm) {
    ((b.x0 - a.x1).max(a.x0 - b.x1).max(0), (b.y0 - a.y1).max(a.y0 - b.y1).max(0))
}

/// The parts of `rect` outside `hole`.
pub fn subtract(rect: &Rect, hole: &Rect) -> Vec<Rect> {
    if !rect.overlaps(hole) {
        return vec![*rect];
    }
    let middle = (rect.y0.max(hole.y0), rect.y1.min(hole.y1));
    let pieces = [
        Rect { x0: rect.x0, y0: rect.y0, x1: rect.x1, y1: middle.0 },
        Rect { x0: rect.x0, y0: middle.1, x1: rect.x1, y1: rect.y1 },
        Rect { x0: rect.x0, y0: middle.0, x1: rect.x0.max(hole.x0).min(rect.x1), y1: middle.1 },
        Rect { x0: rect.x1.min(hole.x1).max(rect.x0), y0: middle.0, x1: rect.x1, y1: middle.1 },
    ];
    pieces.into_iter().filter(|piece| !piece.is_empty()).collect()
}

/// Every nwell of a drawing, as groups of the shapes that overlap or share an edge. Shapes that meet
/// only at a corner are apart, as Magic's wells are.
pub fn wells(drawing: &Drawing) -> Vec<Vec<Rect>> {
    let shapes = drawing.flat(Layer::Nwell);
    let mut group: Vec<usize> = (0..shapes.len()).collect();
    fn root(group: &mut [usize], mut index: usize) -> usize {
        while group[index] != index {
            group[index] = group[group[index]];
            index = group[index];
        }
        index
    }
    for first in 0..shapes.len() {
        for second in first + 1..shapes.len() {
            let (a, b) = (&shapes[first], &shapes[second]);
            let (along_x, along_y) = (a.x1.min(b.x1) - a.x0.max(b.x0), a.y1.min(b.y1) - a.y0.max(b.y0));
            if along_x >= 0 && along_y >= 0 && along_x + along_y > 0 {
                let (one, other) = (root(&mut group, first), root(&mut group, second));
                group[one] = other;
            }
        }
    }
    let mut found: Vec<(usize, Vec<Rect>)> = Vec::new();
    for (index, shape) in shapes.iter().enumerate() {
        let key = root(&mut group, index);
        match found.iter_mut().find(|(each, _)| *each == key) {
            Some((_, members)) => members.push(*shape),
            None => found.push((key, vec![*shape])),
        }
    }
    found.into_iter().map(|(_, members)| members).collect()
}

/// The parts of every nwell that lie further than nwell.4's reach from each contacted n tap of the same well.
pub fn untapped_wells(drawing: &Drawing) -> Vec<Rect> {
    let (licons, nsdm) = (drawing.flat(Layer::Licon), drawing.flat(Layer::Nsdm));
    let taps: Vec<Rect> = drawing
        .flat(Layer::Tap)
        .into_iter()
        .filter(|tap| licons.iter().any(|cut| cut.overlaps(tap)) && nsdm.iter().any(|implant| implant.overlaps(tap)))
        .collect();
    let mut left = Vec::new();
    for well in wells(drawing) {
        let reached: Vec<Rect> = taps.iter().filter(|tap| well.iter().any(|shape| shape.overlaps(tap))).map(|tap| tap.grow(NWELL_TAP_REACH.value)).collect();
        let mut outside = well;
        for area in &reached {
            outside = outside.iter().flat_map(|shape| subtract(shape, area)).collect();
        }
        left.extend(outside);
    }
    left
}

/// Refuses a drawing with no nwell, or with a well that runs further than nwell.4's reach from its taps.
pub fn check_well_taps(drawing: &Drawing) -> Result<(), String> {
    if drawing.flat(Layer::Nwell).is_empty() {
        return Err(format!("{} holds no nwell to check for taps ({})", drawing.name, NWELL_TAP_REACH.name));
    }
    match untapped_wells(drawing).first() {
        None => Ok(()),
        Some(far) => Err(format!(
            "the nwell at ({}, {}) um lies more than {} um from a contacted n tap of its well ({})",
            crate::geometry::microns(far.x0),
            crate::geometry::microns(far.y0),
            crate::geometry::microns(NWELL_TAP_REACH.value),
            NWELL_TAP_REACH.name
        )),
    }
}

/// Whether two shapes keep a euclidean spacing.
pub fn spaced(a: &Rect, b: &Rect, space: Nm) -> bool {
    let (dx, dy) = gaps(a, b);
    (dx as i128).pow(2) + (dy as i128).pow(2) >= (space as i128).pow(2) && (dx > 0 || dy > 0)
}

/// The box of every diffusion and tap of a drawing.
fn active_extent(drawing: &Drawing) -> Option<Rect> {
    [Layer::Diff, Layer::Tap].iter().filter_map(|layer| extent(drawing, *layer)).reduce(|total, rect| total.union(&rect))
}

/// Whether a box holds every diffusion and tap, which any box does where there are none.
fn holds(outer: Option<Rect>, active: Option<Rect>) -> bool {
    match (outer, active) {
        (Some(outer), Some(active)) => outer.contains(&active),
        (Some(_), None) => true,
        _ => false,
    }
}

/// Whether the box of the drawing's nwell holds every diffusion and tap, which makes that well the
/// outermost one of the cell.
pub fn well_holds_active(drawing: &Drawing) -> bool {
    holds(extent(drawing, Layer::Nwell), active_extent(drawing))
}

/// What a cell holds, read from its drawing and its power ports.
pub fn surroundings(drawing: &Drawing, power_port: bool) -> Surroundings {
    let active = active_extent(drawing);
    let holds_active = |outer: Option<Rect>| holds(outer, active);
    let thick = holds_active(extent(drawing, Layer::Hvi));
    let power_well = power_port && well_holds_active(drawing);
    let (n, p) = (extent(drawing, Layer::Nsdm), extent(drawing, Layer::Psdm));
    let outer_implant = match (n, p) {
        (Some(n), Some(p)) if p.contains(&n) && p != n && holds_active(Some(p)) => Some(Layer::Psdm),
        (Some(n), Some(p)) if n.contains(&p) && p != n && holds_active(Some(n)) => Some(Layer::Nsdm),
        (Some(n), None) if holds_active(Some(n)) => Some(Layer::Nsdm),
        (None, Some(p)) if holds_active(Some(p)) => Some(Layer::Psdm),
        _ => None,
    };
    let metal = [Layer::Li, Layer::Met1, Layer::Met2, Layer::Met3].iter().filter_map(|layer| extent(drawing, *layer)).reduce(|total, rect| total.union(&rect));
    let metal_blocks_outside = METAL_FILL_BLOCKS.iter().all(|layer| match (extent(drawing, *layer), metal) {
        (Some(block), Some(metal)) => block.contains(&metal),
        (None, _) => true,
        (Some(_), None) => true,
    });
    Surroundings { thick, power_well, outer_implant, metal_blocks_outside }
}

/// Every shape of a drawing, flattened and sorted into features.
pub fn features(drawing: &Drawing) -> Vec<(Feature, Rect)> {
    let flat = |layer: Layer| drawing.flat(layer);
    let (nsdm, psdm, poly) = (flat(Layer::Nsdm), flat(Layer::Psdm), flat(Layer::Poly));
    let resistor: Vec<Rect> = flat(Layer::Rpm).into_iter().chain(flat(Layer::PolyRes)).collect();
    let active: Vec<Rect> = flat(Layer::Diff).into_iter().chain(flat(Layer::Tap)).collect();
    let touches = |rect: &Rect, others: &[Rect]| others.iter().any(|other| rect.overlaps(other));
    let mut found = Vec::new();

    // diffusion and taps by their implant; an unimplanted one counts as both
    for (layer, n_feature, p_feature) in [(Layer::Diff, Feature::NDiff, Feature::PDiff), (Layer::Tap, Feature::NTap, Feature::PTap)] {
        for rect in flat(layer) {
            let (n, p) = (touches(&rect, &nsdm), touches(&rect, &psdm));
            if n || !p {
                found.push((n_feature, rect));
            }
            if p || !n {
                found.push((p_feature, rect));
            }
        }
    }
    for rect in poly {
        found.push((if touches(&rect, &resistor) { Feature::ResistorPoly } else { Feature::Poly }, rect));
    }
    for rect in flat(Layer::Licon) {
        found.push((if touches(&rect, &active) { Feature::DiffLicon } else { Feature::PolyLicon }, rect));
    }
    let direct = [
        (Layer::Rpm, Feature::Rpm),
        (Layer::Npc, Feature::Npc),
        (Layer::Nsdm, Feature::Nsdm),
        (Layer::Psdm, Feature::Psdm),
        (Layer::Nwell, Feature::Nwell),
        (Layer::PnpId, Feature::PnpMarker),
        (Layer::Hvi, Feature::Hvi),
        (Layer::Li, Feature::Li),
        (Layer::Mcon, Feature::Mcon),
        (Layer::Met1, Feature::Met1),
        (Layer::FillObsFom, Feature::ActiveBlock),
        (Layer::FillObsPoly, Feature::ActiveBlock),
    ];
    for (layer, feature) in direct {
        found.extend(flat(layer).into_iter().map(|rect| (feature, rect)));
    }
    for layer in METAL_FILL_BLOCKS {
        found.extend(flat(layer).into_iter().map(|rect| (Feature::MetalBlock, rect)));
    }
    found
}
