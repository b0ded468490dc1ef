// Cell families

mod cinv;
mod dffr;
mod fill;
mod inv;
mod nand;
mod tap;
mod tgmux;
mod tie;

use crate::geom::Nm;
use crate::layout::{Cell, CellClass};
use crate::route::route_pins;
use crate::symbolic::{Column, Devices};
use crate::template::GATE_TRACKS;
use crate::Error;

/// A logic cell's name: family, S for stacked or N, and drive.
fn cell_name(family: &str, drive: u32, stack: bool) -> String {
    format!("{family}_{}{drive}", if stack { "S" } else { "N" })
}

/// Draws drive-1 devices (Wn 1.00 um, Wp 2.00 um, shared gate contacts on track 4) on a
/// frame just wide enough for them, then routes `nets` in that order, keeping an access
/// point of each of the signal pins `pins` free.
fn draw_routed(name: &str, class: CellClass, columns: Vec<Column>, nets: &[&str], pins: &[&str]) -> Result<Cell, Error> {
    let devices = Devices { columns, wn: 1000, wp: 2000, gate_track: GATE_TRACKS[0] };
    let mut cell = Cell::frame(name, devices.sites(), class);
    devices.draw(&mut cell)?;
    route_pins(&mut cell, nets, pins)?;
    Ok(cell)
}

/// A family draws one cell for a drive and a stack setting.
pub struct Family {
    pub name: &'static str,
    pub drives: &'static [u32],
    /// Stack settings the family draws; the first is the default.
    pub stacks: &'static [bool],
    draw: fn(u32, bool) -> Result<Cell, Error>,
}

pub const FAMILIES: [Family; 8] = [
    Family { name: "INV", drives: &[1], stacks: &[true], draw: inv::inv },
    Family { name: "NAND2", drives: &[1], stacks: &[true], draw: nand::nand2 },
    Family { name: "DFFR", drives: &[1], stacks: &[true, false], draw: dffr::dffr },
    Family { name: "CINV", drives: &[1], stacks: &[true], draw: cinv::cinv },
    Family { name: "TGMUX", drives: &[1], stacks: &[true], draw: tgmux::tgmux },
    Family { name: "TIEHI", drives: &[1], stacks: &[false], draw: tie::tiehi },
    Family { name: "TAP", drives: &[1], stacks: &[false], draw: tap::tap },
    Family { name: "FILL", drives: &[1], stacks: &[false], draw: fill::fill },
];

/// The cells of the library, each with the parameters that name it. CINV and TGMUX are drawn
/// only as probes of the template, with `elstak cell`.
pub const LIBRARY: [(&str, u32, bool); 7] = [
    ("INV", 1, true),
    ("NAND2", 1, true),
    ("DFFR", 1, true),
    ("DFFR", 1, false),
    ("TIEHI", 1, false),
    ("TAP", 1, false),
    ("FILL", 1, false),
];

pub fn family(name: &str) -> Result<&'static Family, Error> {
    FAMILIES.iter().find(|family| family.name == name).ok_or_else(|| {
        let known: Vec<&str> = FAMILIES.iter().map(|family| family.name).collect();
        Error::new(format!("unknown cell '{name}': the families are {}", known.join(", ")))
    })
}

/// Draws one cell. `stack` None takes the family's default; a spacing other than zero
/// asks for a wide-spacing variant, which no family draws yet.
pub fn draw(name: &str, drive: u32, stack: Option<bool>, spacing: Nm) -> Result<Cell, Error> {
    let family = family(name)?;
    if !family.drives.contains(&drive) {
        let drives: Vec<String> = family.drives.iter().map(u32::to_string).collect();
        return Err(Error::new(format!("drive {drive}: {name} has drive {}", drives.join(", "))));
    }
    let stack = stack.unwrap_or(family.stacks[0]);
    if !family.stacks.contains(&stack) {
        let setting = if stack { "on" } else { "off" };
        return Err(Error::new(format!("stack {setting}: {name} is not drawn with stack {setting}")));
    }
    if spacing < 0 {
        return Err(Error::new(format!("spacing {}: must not be negative", crate::geom::um(spacing))));
    }
    if spacing > 0 {
        return Err(Error::new(format!("spacing {}: {name} has no wide-spacing variant yet", crate::geom::um(spacing))));
    }
    (family.draw)(drive, stack)
}

/// Every cell of the library, in the order of the library's cell list.
pub fn library() -> Result<Vec<Cell>, Error> {
    LIBRARY.iter().map(|&(name, drive, stack)| draw(name, drive, Some(stack), 0)).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn library_names_its_cells() {
        let names: Vec<String> = library().unwrap().into_iter().map(|cell| cell.name).collect();
        assert_eq!(names, ["INV_S1", "NAND2_S1", "DFFR_S1", "DFFR_N1", "TIEHI", "TAP", "FILL"]);
    }

    #[test]
    fn smallest_and_largest_drive_draw() {
        for family in &FAMILIES {
            let least = *family.drives.iter().min().unwrap();
            let most = *family.drives.iter().max().unwrap();
            assert!(draw(family.name, least, None, 0).is_ok(), "{} drive {least}", family.name);
            assert!(draw(family.name, most, None, 0).is_ok(), "{} drive {most}", family.name);
        }
    }

    #[test]
    fn drive_just_past_the_largest_is_refused() {
        for family in &FAMILIES {
            let past = family.drives.iter().max().unwrap() + 1;
            let error = draw(family.name, past, None, 0).unwrap_err();
            assert!(error.to_string().starts_with(&format!("drive {past}")), "{error}");
        }
    }

    #[test]
    fn drive_zero_is_refused() {
        assert!(draw("INV", 0, None, 0).unwrap_err().to_string().starts_with("drive 0"));
    }

    #[test]
    fn unknown_family_is_named() {
        assert!(draw("NOR3", 1, None, 0).unwrap_err().to_string().contains("'NOR3'"));
    }

    #[test]
    fn stack_setting_the_family_lacks_is_refused() {
        assert!(draw("TAP", 1, Some(true), 0).unwrap_err().to_string().starts_with("stack on"));
        assert!(draw("INV", 1, Some(false), 0).unwrap_err().to_string().starts_with("stack off"));
    }

    /// Worst distance in one row from a point of diffusion to the nearest tie of its well, with
    /// TAPs `pitch` sites apart: the middle between two ties, where the widest cell between TAPs
    /// has diffusion. Returns the distances for the N+ tie (LU.a) and the P+ tie (LU.b).
    fn worst_tie_distance(pitch: i64) -> (Nm, Nm) {
        let tap = draw("TAP", 1, None, 0).unwrap();
        let tie_width = |in_well: bool| {
            let ties: Vec<Nm> = tap
                .shapes
                .iter()
                .filter(|shape| shape.layer == crate::tech::ACTIV && (shape.rect.y0 >= crate::template::WELL_EDGE) == in_well)
                .map(|shape| shape.rect.width())
                .collect();
            assert_eq!(ties.len(), 1, "TAP has {} ties of one kind", ties.len());
            ties[0]
        };
        let gap = |width: Nm| (pitch * crate::template::SITE_WIDTH - width) / 2;
        (gap(tie_width(true)), gap(tie_width(false)))
    }

    #[test]
    fn the_tap_pitch_keeps_the_latch_up_margin_and_the_next_pitch_does_not() {
        use crate::template::{LATCHUP_DISTANCE, LATCHUP_MARGIN, TAP_PITCH_SITES};
        let limit = LATCHUP_DISTANCE - LATCHUP_MARGIN;
        let (well, substrate) = worst_tie_distance(TAP_PITCH_SITES);
        println!("TAP pitch {TAP_PITCH_SITES} sites: LU.a {well} nm, LU.b {substrate} nm");
        assert_eq!((well, substrate), (18_260, 17_910));
        assert!(well <= limit && substrate <= limit);
        // tapcell's next pitch is one TAP width more
        let (well, _) = worst_tie_distance(TAP_PITCH_SITES + crate::template::TAP_SITES);
        assert!(well > limit, "LU.a {well} nm at the next pitch");
    }

    #[test]
    fn the_widest_cell_fits_between_taps_with_two_sites_to_spare() {
        use crate::template::{TAP_PITCH_SITES, TAP_SITES};
        let widest = library().unwrap().into_iter().max_by_key(|cell| cell.sites).unwrap();
        println!("widest cell {} of {} sites, {} between TAPs", widest.name, widest.sites, TAP_PITCH_SITES - TAP_SITES);
        assert!(widest.sites + 2 <= TAP_PITCH_SITES - TAP_SITES, "{} has {} sites", widest.name, widest.sites);
    }

    #[test]
    fn spacing_must_not_be_negative() {
        assert!(draw("INV", 1, None, -5).unwrap_err().to_string().starts_with("spacing -0.005"));
    }
}
