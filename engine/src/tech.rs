// SG13G2 layers and rules

use crate::geom::{Nm, Rect};

/// A GDS layer and datatype, named as the kit's layer map names them.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub name: &'static str,
    pub purpose: &'static str,
    pub number: i16,
    pub datatype: i16,
}

const fn layer(name: &'static str, purpose: &'static str, number: i16, datatype: i16) -> Layer {
    Layer { name, purpose, number, datatype }
}

pub const ACTIV: Layer = layer("Activ", "drawing", 1, 0);
pub const GATPOLY: Layer = layer("GatPoly", "drawing", 5, 0);
pub const CONT: Layer = layer("Cont", "drawing", 6, 0);
pub const METAL1: Layer = layer("Metal1", "drawing", 8, 0);
pub const METAL1_PIN: Layer = layer("Metal1", "pin", 8, 2);
pub const METAL1_TEXT: Layer = layer("Metal1", "text", 8, 25);
pub const VIA1: Layer = layer("Via1", "drawing", 19, 0);
pub const METAL2: Layer = layer("Metal2", "drawing", 10, 0);
pub const PSD: Layer = layer("pSD", "drawing", 14, 0);
pub const NWELL: Layer = layer("NWell", "drawing", 31, 0);
pub const THICKGATEOX: Layer = layer("ThickGateOx", "drawing", 44, 0);
pub const PRBOUNDARY: Layer = layer("prBoundary", "boundary", 189, 4);

// Kit rules the generator draws to, in nm

/// Cnt.a: contact width, minimum and maximum.
pub const CONT_SIZE: Nm = 160;
/// Cnt.b: contact space.
pub const CONT_SPACE: Nm = 180;
/// Cnt.c: Activ enclosure of Cont.
pub const ACTIV_OVER_CONT: Nm = 70;
/// Cnt.d: GatPoly enclosure of Cont.
pub const POLY_OVER_CONT: Nm = 70;
/// Cnt.e: Cont on GatPoly to Activ.
pub const POLY_CONT_TO_ACTIV: Nm = 140;
/// Cnt.f: Cont on Activ to GatPoly.
pub const CONT_TO_GATE: Nm = 110;
/// Gat.a3: least 3.3 V NFET channel length (Gat.a4 allows 0.40 um for the PFET).
pub const HV_GATE_LENGTH_MIN: Nm = 450;
/// Gat.c: GatPoly end cap over Activ.
pub const POLY_ENDCAP: Nm = 180;
/// M1.a: Metal1 width.
pub const METAL1_WIDTH: Nm = 160;
/// M1.b: Metal1 space or notch.
pub const METAL1_SPACE: Nm = 180;
/// M1.c1: Metal1 end cap over Cont.
pub const METAL1_ENDCAP: Nm = 50;
/// M1.d: Metal1 area, in nm2 (0.09 um2).
pub const METAL1_AREA: i64 = 90_000;
/// M1.e: Metal1 space where a line is wider than 0.30 um over a parallel run of more than 1.0 um.
pub const METAL1_WIDE: Nm = 300;
pub const METAL1_WIDE_RUN: Nm = 1000;
pub const METAL1_WIDE_SPACE: Nm = 220;
/// V1.a: Via1 width, minimum and maximum.
pub const VIA1_SIZE: Nm = 190;
/// V1.b: Via1 space.
pub const VIA1_SPACE: Nm = 220;
/// V1.c1 and M2.c1: Metal1 and Metal2 end cap over Via1.
pub const VIA1_ENDCAP: Nm = 50;
/// Mn.a: Metal2 width.
pub const METAL2_WIDTH: Nm = 200;
/// Mn.b: Metal2 space or notch.
pub const METAL2_SPACE: Nm = 210;
/// Mn.d: Metal2 area, in nm2 (0.144 um2).
pub const METAL2_AREA: i64 = 144_000;
/// TGO.a: ThickGateOx extension over Activ.
pub const TGO_OVER_ACTIV: Nm = 270;
/// TGO.c: ThickGateOx extension over a gate.
pub const TGO_OVER_GATE: Nm = 340;
/// NW.c1 and NW.d1: NWell to P+ and N+ Activ inside ThickGateOx.
pub const NWELL_TO_ACTIV: Nm = 620;
/// NW.e1: NWell enclosure of an N+ tie inside ThickGateOx.
pub const NWELL_OVER_NTIE: Nm = 620;
/// pSD.a: pSD width.
pub const PSD_WIDTH: Nm = 310;
/// pSD.c1: pSD enclosure of P+ Activ in PWell.
pub const PSD_OVER_PTIE: Nm = 30;
/// pSD.d1: pSD space to N+ Activ in NWell.
pub const PSD_TO_NTIE: Nm = 30;
/// pSD.i1: pSD enclosure of a PFET gate inside ThickGateOx.
pub const PSD_OVER_PGATE: Nm = 400;
/// pSD.j1: pSD space to an NFET gate inside ThickGateOx.
pub const PSD_TO_NGATE: Nm = 400;

/// Metal1 space between two shapes: M1.e where either is wider than 0.30 um and the two face
/// each other over more than 1.0 um, M1.b otherwise.
pub fn metal1_space(a: &Rect, b: &Rect) -> Nm {
    let wide = |rect: &Rect| rect.width().min(rect.height()) > METAL1_WIDE;
    let across = a.x1.min(b.x1) - a.x0.max(b.x0);
    let along = a.y1.min(b.y1) - a.y0.max(b.y0);
    let run = if across > 0 && along <= 0 {
        across
    } else if along > 0 && across <= 0 {
        along
    } else {
        0
    };
    if (wide(a) || wide(b)) && run > METAL1_WIDE_RUN {
        METAL1_WIDE_SPACE
    } else {
        METAL1_SPACE
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn wide_line_space_needs_a_run_past_one_micron() {
        let rail = Rect::new(0, -220, 2520, 220);
        let strap = Rect::new(340, 430, 500, 1370);
        assert_eq!(metal1_space(&rail, &strap), METAL1_SPACE);
        let run = |length: Nm| Rect::new(340, 760, 340 + length, 920);
        assert_eq!(metal1_space(&rail, &run(1000)), METAL1_SPACE);
        assert_eq!(metal1_space(&rail, &run(1001)), METAL1_WIDE_SPACE);
        assert_eq!(metal1_space(&run(1001), &rail), METAL1_WIDE_SPACE);
        assert_eq!(metal1_space(&run(2000), &run(2000).grow(-1)), METAL1_SPACE);
    }
}
