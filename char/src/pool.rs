// ngspice job pool: one process a job, one thread a process

use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

use elstak_layout::Error;

/// One ngspice process in a run folder of its own.
#[derive(Clone, Debug)]
pub struct Job {
    pub folder: PathBuf,
    pub deck: String,
    pub spiceinit: String,
}

pub const DECK: &str = "job.sp";
pub const LOG: &str = "job.log";

/// Lines of an ngspice log that void the run.
fn failure(log: &str) -> Option<&str> {
    log.lines().map(str::trim).find(|line| {
        line.starts_with("Error")
            || line.contains("ELSTAK-FAIL")
            || line.contains("simulation(s) aborted")
            || line.contains("Timestep too small")
            || line.contains("could not find a valid modelname")
            || line.starts_with("Fatal")
    })
}

/// Runs one job: empties its folder, writes the deck and .spiceinit, runs ngspice in batch
/// mode and keeps its output in job.log.
pub fn run_one(job: &Job, ngspice: &str) -> Result<(), Error> {
    let place = job.folder.display().to_string();
    let io = |error: std::io::Error| Error::new(format!("{place}: {error}"));
    if job.folder.exists() {
        std::fs::remove_dir_all(&job.folder).map_err(io)?;
    }
    std::fs::create_dir_all(&job.folder).map_err(io)?;
    std::fs::write(job.folder.join(DECK), &job.deck).map_err(io)?;
    std::fs::write(job.folder.join(".spiceinit"), &job.spiceinit).map_err(io)?;
    let log = std::fs::File::create(job.folder.join(LOG)).map_err(io)?;
    let status = Command::new(ngspice)
        .arg("-b")
        .arg(DECK)
        .current_dir(&job.folder)
        .env("OMP_NUM_THREADS", "1")
        .stdin(Stdio::null())
        .stdout(log.try_clone().map_err(io)?)
        .stderr(log)
        .status()
        .map_err(|error| Error::new(format!("{place}: cannot run {ngspice}: {error}")))?;
    let text = std::fs::read_to_string(job.folder.join(LOG)).map_err(io)?;
    if let Some(line) = failure(&text) {
        return Err(Error::new(format!("{place}/{LOG}: {line}")));
    }
    if !status.success() {
        return Err(Error::new(format!("{place}: {ngspice} ended with {status}")));
    }
    Ok(())
}

/// Runs the jobs in their order over `workers` threads. Every job is run; the error names
/// each one that failed.
pub fn run(jobs: &[Job], workers: usize, ngspice: &str) -> Result<(), Error> {
    let next = AtomicUsize::new(0);
    let failed: Mutex<Vec<(usize, Error)>> = Mutex::new(Vec::new());
    std::thread::scope(|scope| {
        for _ in 0..workers.max(1).min(jobs.len().max(1)) {
            scope.spawn(|| loop {
                let at = next.fetch_add(1, Ordering::SeqCst);
                let Some(job) = jobs.get(at) else { break };
                if let Err(error) = run_one(job, ngspice) {
                    failed.lock().unwrap_or_else(|poison| poison.into_inner()).push((at, error));
                }
            });
        }
    });
    let mut failed = failed.into_inner().unwrap_or_else(|poison| poison.into_inner());
    if failed.is_empty() {
        return Ok(());
    }
    failed.sort_by_key(|(at, _)| *at);
    let lines: Vec<String> = failed.iter().map(|(_, error)| error.to_string()).collect();
    Err(Error::new(format!("{} of {} ngspice jobs failed:\n{}", failed.len(), jobs.len(), lines.join("\n"))))
}

/// The number of cores this process may use.
pub fn cores() -> usize {
    std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1)
}

pub fn read(folder: &Path, file: &str) -> Result<String, Error> {
    let path = folder.join(file);
    std::fs::read_to_string(&path).map_err(|error| Error::new(format!("{}: {error}", path.display())))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn job(folder: &Path, deck: &str) -> Job {
        Job { folder: folder.to_path_buf(), deck: deck.to_string(), spiceinit: String::new() }
    }

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("elstak-pool-{}-{name}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        folder
    }

    #[test]
    fn a_missing_program_fails_the_job() {
        let folder = scratch("missing");
        let error = run(&[job(&folder.join("a"), "* deck\n")], 1, "nonexistent-ngspice").unwrap_err();
        assert!(error.to_string().contains("cannot run nonexistent-ngspice"), "{error}");
    }

    #[test]
    fn a_failing_program_fails_and_every_job_is_named() {
        let folder = scratch("false");
        let jobs = [job(&folder.join("a"), "*\n"), job(&folder.join("b"), "*\n")];
        let error = run(&jobs, 2, "false").unwrap_err().to_string();
        assert!(error.starts_with("2 of 2 ngspice jobs failed"), "{error}");
        assert!(error.find("/a:").unwrap() < error.find("/b:").unwrap(), "{error}");
    }

    #[test]
    fn error_lines_in_the_log_fail_a_run_that_exits_zero() {
        assert!(failure("Circuit: x\nError: no such vector time\n").is_some());
        assert!(failure("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n").is_some());
        assert!(failure("ELSTAK-FAIL c0_s0_l0.txt ran past 20000 steps\n").is_some());
        assert!(failure("Warning: Model issue on line 240 :\nUnknown model type pspnqs103va - ignored\n").is_none());
    }

    #[test]
    fn a_stale_file_does_not_survive_a_rerun() {
        let folder = scratch("stale");
        std::fs::create_dir_all(&folder).unwrap();
        std::fs::write(folder.join("c0_s0_l0.txt"), "old").unwrap();
        run_one(&job(&folder, "*\n"), "true").unwrap();
        assert!(!folder.join("c0_s0_l0.txt").exists());
        assert!(folder.join(DECK).exists());
    }
}
