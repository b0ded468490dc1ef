// Shared by the own tests

use std::path::{Path, PathBuf};

use elstak_char::liberty::{self, Group};

pub fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).parent().unwrap().to_path_buf()
}

/// The keys of signoff/pending, one a row.
pub fn pending_keys(text: &str) -> Vec<String> {
    text.lines().filter(|line| !line.trim_start().starts_with('#')).filter_map(|line| line.split_whitespace().next()).map(str::to_string).collect()
}

/// Misses that stay in as listed rows: every miss must have its row under `prefix`, and every
/// row under `prefix` must have its miss. Returns what is wrong, or None.
pub fn unlisted(pending: &str, prefix: &str, misses: &[(String, String)]) -> Option<String> {
    let listed: Vec<String> = pending_keys(pending).into_iter().filter(|key| key.starts_with(prefix)).collect();
    let mut wrong = Vec::new();
    for (key, line) in misses {
        if listed.contains(key) {
            println!("listed miss {key}: {line}");
        } else {
            wrong.push(format!("{line}: signoff/pending has no row {key}"));
        }
    }
    for key in &listed {
        if !misses.iter().any(|(miss, _)| miss == key) {
            wrong.push(format!("nothing misses under {key}: remove its row from signoff/pending"));
        }
    }
    (!wrong.is_empty()).then(|| wrong.join("\n"))
}

/// Fails on a miss that signoff/pending does not list, and on a row with no miss.
pub fn settle_misses(prefix: &str, misses: &[(String, String)]) {
    let path = root().join("signoff/pending");
    let text = std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()));
    if let Some(wrong) = unlisted(&text, prefix, misses) {
        panic!("{wrong}");
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const PENDING: &str = "# rows\nplan:char:d_pulse:tt:pulse_low   0.17 ps past\nplan:char:d_pulsed   another\n";

    fn miss(key: &str) -> (String, String) {
        (key.to_string(), format!("{key} missed"))
    }

    #[test]
    fn a_listed_miss_passes_and_an_unlisted_one_or_a_stale_row_fails() {
        assert_eq!(unlisted(PENDING, "plan:char:d_pulse:", &[miss("plan:char:d_pulse:tt:pulse_low")]), None);
        let error = unlisted(PENDING, "plan:char:d_pulse:", &[miss("plan:char:d_pulse:tt:pulse_low"), miss("plan:char:d_pulse:ss:pulse_low")]).unwrap();
        assert!(error.contains("no row plan:char:d_pulse:ss:pulse_low"), "{error}");
        let error = unlisted(PENDING, "plan:char:d_pulse:", &[]).unwrap();
        assert!(error.contains("remove its row"), "{error}");
    }
}

/// A Liberty file as read. A missing, garbled or truncated file, or one in units other than
/// ns and pF, is an error that names it.
#[allow(dead_code)]
pub fn read_library(path: &Path) -> Result<Group, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}; make char writes it", path.display()))?;
    parse_library(&text, &path.display().to_string())
}

/// As `read_library`, from the text of a file at `place`.
#[allow(dead_code)]
pub fn parse_library(text: &str, place: &str) -> Result<Group, String> {
    let library = liberty::read(text).map_err(|error| format!("{place}: {error}"))?;
    if library.get("time_unit") != Some("1ns") {
        return Err(format!("{place}: time_unit is {:?}, not 1ns", library.get("time_unit")));
    }
    let load_unit = library.complex.iter().find(|(key, _)| key == "capacitive_load_unit").map(|(_, args)| args.join(", ").to_lowercase());
    if load_unit.as_deref() != Some("1, pf") {
        return Err(format!("{place}: capacitive_load_unit is {load_unit:?}, not (1, pf)"));
    }
    Ok(library)
}
