// SG13G2 layers and rules

use crate::geom::Nm;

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
/// M1.c1: Metal1 end cap over Cont.
pub const METAL1_ENDCAP: Nm = 50;
/// M1.d: Metal1 area, in nm2 (0.09 um2).
pub const METAL1_AREA: i64 = 90_000;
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
/// pSD.i1: pSD enclosure of a PFET gate inside ThickGateOx.
pub const PSD_OVER_PGATE: Nm = 400;
/// pSD.j1: pSD space to an NFET gate inside ThickGateOx.
pub const PSD_TO_NGATE: Nm = 400;
