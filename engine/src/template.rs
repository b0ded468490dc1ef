// Cell template

use crate::geom::Nm;
use crate::tech;

/// Metal1 pitch of the technology LEF, in x and y.
pub const GRID: Nm = 420;
/// Site width: one grid column.
pub const SITE_WIDTH: Nm = GRID;
/// Row height: 12 tracks.
pub const TRACKS: i64 = 12;
pub const ROW_HEIGHT: Nm = TRACKS * GRID;
pub const SITE_NAME: &str = "ElstakSite";

/// Metal1 rails, centred on the bottom (VSS) and top (VDD) cell edges.
pub const RAIL_WIDTH: Nm = 440;

/// Gate length on both devices (Gat.a3); gate columns stand on every second grid column.
pub const GATE_LENGTH: Nm = 450;

/// Largest NMOS active, y = 0.40 to 1.40 um (TGO.c and pSD.j1 from the bottom edge).
pub const NMOS_BOTTOM: Nm = 400;
pub const NMOS_TOP: Nm = 1400;
/// Largest PMOS active, y = 2.64 to 4.64 um (pSD.i1 below the top edge).
pub const PMOS_BOTTOM: Nm = 2640;
pub const PMOS_TOP: Nm = 4640;

/// NWell and pSD lower edge (NW.c1 and NW.d1, 0.62 um to each active).
pub const WELL_EDGE: Nm = 2020;
/// NWell above the top edge, merged with the mirrored row or closing NW.c1 in a block's top row.
pub const NWELL_OVERHANG: Nm = 310;

/// Tracks of the shared gate contact and of the input pins (y = 1.68 and 2.10 um).
pub const GATE_TRACKS: [i64; 2] = [4, 5];
/// Split gate contacts, NMOS and PMOS, where a column carries two gate signals.
pub const SPLIT_NMOS_Y: Nm = 1620;
pub const SPLIT_PMOS_Y: Nm = 2420;
/// Metal1 routing tracks; tracks 1 and 11 are blocked by the rails (M1.b).
pub const FIRST_TRACK: i64 = 2;
pub const LAST_TRACK: i64 = 10;

/// No active within 0.27 um (TGO.a) and no gate over active within 0.34 um (TGO.c) of a side.
pub const SIDE_TO_ACTIV: Nm = tech::TGO_OVER_ACTIV;
pub const SIDE_TO_GATE: Nm = tech::TGO_OVER_GATE;

/// Metal1 pad over a gate contact: 0.16 x 0.62 um, upright, for M1.d.
pub const GATE_PAD_WIDTH: Nm = tech::METAL1_WIDTH;
pub const GATE_PAD_HEIGHT: Nm = 620;

/// TAP width in sites: two sites break NW.e1 at a row end and pSD.b between TAPs.
pub const TAP_SITES: i64 = 4;

/// TAP pitch in sites, from one TAP's start to the next in a row: OpenROAD's tapcell with
/// `-distance 18.48` makes it, since tapcell places TAPs only in whole TAP widths.
pub const TAP_PITCH_SITES: i64 = 88;

/// Latch-up limit of LU.a and LU.b, from a diffusion to a tie of its well, and the margin
/// that the pitch keeps to it within one row.
pub const LATCHUP_DISTANCE: Nm = 20_000;
pub const LATCHUP_MARGIN: Nm = 1_000;

pub fn track_y(track: i64) -> Nm {
    track * GRID
}

pub fn column_x(column: i64) -> Nm {
    column * GRID
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tech::*;

    #[test]
    fn vertical_budget_fills_the_row() {
        let budget = NMOS_BOTTOM
            + (NMOS_TOP - NMOS_BOTTOM)
            + (WELL_EDGE - NMOS_TOP)
            + (PMOS_BOTTOM - WELL_EDGE)
            + (PMOS_TOP - PMOS_BOTTOM)
            + (ROW_HEIGHT - PMOS_TOP);
        assert_eq!(budget, 5040);
        assert_eq!(WELL_EDGE - NMOS_TOP, NWELL_TO_ACTIV);
        assert_eq!(PMOS_BOTTOM - WELL_EDGE, NWELL_TO_ACTIV);
        assert_eq!(ROW_HEIGHT - PMOS_TOP, PSD_OVER_PGATE);
        assert_eq!(NMOS_BOTTOM, PSD_TO_NGATE);
    }

    #[test]
    fn contacted_pitch_meets_contact_to_gate() {
        let clearance = GRID - CONT_SIZE / 2 - GATE_LENGTH / 2;
        assert_eq!(clearance, 115);
        assert!(GATE_LENGTH >= HV_GATE_LENGTH_MIN);
        assert!(clearance >= CONT_TO_GATE);
    }

    #[test]
    fn first_contact_column_meets_the_side_rule() {
        assert_eq!(column_x(1) - CONT_SIZE / 2 - ACTIV_OVER_CONT, SIDE_TO_ACTIV);
    }

    #[test]
    fn gate_contacts_clear_the_actives() {
        let pad = CONT_SIZE / 2;
        assert!(track_y(GATE_TRACKS[0]) - pad - NMOS_TOP >= POLY_CONT_TO_ACTIV);
        assert!(PMOS_BOTTOM - track_y(GATE_TRACKS[1]) - pad >= POLY_CONT_TO_ACTIV);
        assert_eq!(SPLIT_NMOS_Y - pad - NMOS_TOP, POLY_CONT_TO_ACTIV);
        assert_eq!(PMOS_BOTTOM - SPLIT_PMOS_Y - pad, POLY_CONT_TO_ACTIV);
    }

    #[test]
    fn gate_pad_meets_the_metal1_area() {
        assert!(GATE_PAD_WIDTH * GATE_PAD_HEIGHT >= METAL1_AREA);
    }
}
