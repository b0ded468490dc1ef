// ngspice job pool: one process a job, one thread a process

use std::io::{BufRead, BufReader, Write};
use std::path::{Path, PathBuf};
use std::process::{Child, ChildStdin, ChildStdout, Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::{Condvar, Mutex};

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

/// An interactive ngspice in a run folder of its own, which keeps its models and circuit
/// loaded between the runs that its commands ask for. Its output goes to job.log too.
pub struct Interactive {
    child: Child,
    input: ChildStdin,
    output: BufReader<ChildStdout>,
    log: std::fs::File,
    count: usize,
}

impl Interactive {
    /// Empties the folder, writes the deck and .spiceinit, and starts ngspice on the deck.
    pub fn start(folder: &Path, deck: &str, spiceinit: &str, ngspice: &str) -> Result<Interactive, Error> {
        let place = folder.display().to_string();
        let io = |error: std::io::Error| Error::new(format!("{place}: {error}"));
        if folder.exists() {
            std::fs::remove_dir_all(folder).map_err(io)?;
        }
        std::fs::create_dir_all(folder).map_err(io)?;
        std::fs::write(folder.join(DECK), deck).map_err(io)?;
        std::fs::write(folder.join(".spiceinit"), spiceinit).map_err(io)?;
        let log = std::fs::File::create(folder.join(LOG)).map_err(io)?;
        let mut child = Command::new(ngspice)
            .arg("-i")
            .arg(DECK)
            .current_dir(folder)
            .env("OMP_NUM_THREADS", "1")
            .stdin(Stdio::piped())
            .stdout(Stdio::piped())
            .stderr(log.try_clone().map_err(io)?)
            .spawn()
            .map_err(|error| Error::new(format!("{place}: cannot run {ngspice}: {error}")))?;
        let input = child.stdin.take().ok_or_else(|| Error::new("ngspice has no input"))?;
        let output = BufReader::new(child.stdout.take().ok_or_else(|| Error::new("ngspice has no output"))?);
        let mut process = Interactive { child, input, output, log, count: 0 };
        process.command(&["set noaskquit".to_string()])?;
        Ok(process)
    }

    /// Sends commands and reads what ngspice prints up to a marker of its own. An error line,
    /// or ngspice ending before the marker, is an error.
    pub fn command(&mut self, lines: &[String]) -> Result<Vec<String>, Error> {
        self.count += 1;
        let marker = format!("ELSTAK-END {}", self.count);
        let text = lines.join("\n") + &format!("\necho {marker}\n");
        // ngspice may end before it reads, or after: both are the same failure
        let ended = |error: std::io::Error| Error::new(format!("ngspice ended before {marker}: it stopped taking commands ({error})"));
        self.input.write_all(text.as_bytes()).map_err(ended)?;
        self.input.flush().map_err(ended)?;
        let mut found = Vec::new();
        loop {
            let mut line = String::new();
            let read = self.output.read_line(&mut line).map_err(|error| Error::new(format!("ngspice output: {error}")))?;
            if read == 0 {
                return Err(Error::new(format!("ngspice ended before {marker}; the last lines were: {}", found.iter().rev().take(3).cloned().collect::<Vec<_>>().join(" | "))));
            }
            let _ = self.log.write_all(line.as_bytes());
            let line = line.trim_end().to_string();
            if line.trim() == marker {
                break;
            }
            let trimmed = line.trim();
            if trimmed.starts_with("Error") || trimmed.contains("Timestep too small") || trimmed.contains("simulation(s) aborted") {
                return Err(Error::new(format!("ngspice: {trimmed}")));
            }
            found.push(line);
        }
        Ok(found)
    }
}

impl Drop for Interactive {
    fn drop(&mut self) {
        let _ = self.input.write_all(b"quit\n");
        let _ = self.input.flush();
        let _ = self.child.wait();
    }
}

/// The cores that ngspice processes share: at most `limit` are taken at once. The job pool
/// and the critical-charge bench both take their cores here.
pub struct Cores {
    limit: usize,
    free: Mutex<usize>,
    freed: Condvar,
}

/// One core taken from `Cores`, given back when it is dropped.
pub struct Core<'a> {
    cores: &'a Cores,
}

impl Drop for Core<'_> {
    fn drop(&mut self) {
        self.cores.give();
    }
}

impl Cores {
    /// `limit` cores, at least one.
    pub fn new(limit: usize) -> Cores {
        let limit = limit.max(1);
        Cores { limit, free: Mutex::new(limit), freed: Condvar::new() }
    }

    fn lock(&self) -> std::sync::MutexGuard<'_, usize> {
        self.free.lock().unwrap_or_else(|poison| poison.into_inner())
    }

    /// Takes a core, waiting until one is free.
    pub fn take(&self) -> Core<'_> {
        let mut free = self.lock();
        while *free == 0 {
            free = self.freed.wait(free).unwrap_or_else(|poison| poison.into_inner());
        }
        *free -= 1;
        Core { cores: self }
    }

    /// Takes a core where one is free, without waiting.
    pub fn try_take(&self) -> Option<Core<'_>> {
        let mut free = self.lock();
        if *free == 0 {
            return None;
        }
        *free -= 1;
        Some(Core { cores: self })
    }

    /// The cores free now.
    pub fn free(&self) -> usize {
        *self.lock()
    }

    fn give(&self) {
        let mut free = self.lock();
        *free = (*free + 1).min(self.limit);
        drop(free);
        self.freed.notify_one();
    }
}

/// Runs the jobs in their order over `workers` threads, each holding one of `workers` cores
/// while its ngspice runs. Every job is run; the error names each one that failed.
pub fn run(jobs: &[Job], workers: usize, ngspice: &str) -> Result<(), Error> {
    let next = AtomicUsize::new(0);
    let cores = Cores::new(workers);
    let failed: Mutex<Vec<(usize, Error)>> = Mutex::new(Vec::new());
    std::thread::scope(|scope| {
        for _ in 0..workers.max(1).min(jobs.len().max(1)) {
            scope.spawn(|| loop {
                let at = next.fetch_add(1, Ordering::SeqCst);
                let Some(job) = jobs.get(at) else { break };
                let core = cores.take();
                let result = run_one(job, ngspice);
                drop(core);
                if let Err(error) = result {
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

/// Applies `work` to every item over `workers` threads, one item a thread at a time, and
/// returns the results in the items' order. Every item is worked; the error names each one
/// that failed.
pub fn map<I: Sync, T: Send>(items: &[I], workers: usize, work: impl Fn(&I) -> Result<T, Error> + Sync) -> Result<Vec<T>, Error> {
    let next = AtomicUsize::new(0);
    let done: Mutex<Vec<(usize, Result<T, Error>)>> = Mutex::new(Vec::new());
    std::thread::scope(|scope| {
        for _ in 0..workers.max(1).min(items.len().max(1)) {
            scope.spawn(|| loop {
                let at = next.fetch_add(1, Ordering::SeqCst);
                let Some(item) = items.get(at) else { break };
                let result = work(item);
                done.lock().unwrap_or_else(|poison| poison.into_inner()).push((at, result));
            });
        }
    });
    let mut done = done.into_inner().unwrap_or_else(|poison| poison.into_inner());
    done.sort_by_key(|(at, _)| *at);
    let failed: Vec<String> = done.iter().filter_map(|(_, result)| result.as_ref().err().map(|error| error.to_string())).collect();
    if !failed.is_empty() {
        return Err(Error::new(format!("{} of {} tasks failed:\n{}", failed.len(), items.len(), failed.join("\n"))));
    }
    Ok(done.into_iter().filter_map(|(_, result)| result.ok()).collect())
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
    fn cores_are_taken_and_given_in_either_order_and_never_past_the_limit() {
        let cores = Cores::new(2);
        let first = cores.take();
        let second = cores.take();
        assert_eq!(cores.free(), 0);
        assert!(cores.try_take().is_none(), "a third core was taken of two");
        // given back in the order taken
        drop(first);
        assert_eq!(cores.free(), 1);
        drop(second);
        assert_eq!(cores.free(), 2);
        // and in the other order
        let (first, second) = (cores.take(), cores.take());
        drop(second);
        assert_eq!(cores.free(), 1);
        let third = cores.try_take().expect("a given core can be taken again");
        assert!(cores.try_take().is_none());
        drop(first);
        drop(third);
        assert_eq!(cores.free(), 2);
        assert_eq!(Cores::new(0).free(), 1);
    }

    #[test]
    fn a_waiting_take_goes_on_when_a_core_is_given() {
        let cores = Cores::new(1);
        let held = cores.take();
        std::thread::scope(|scope| {
            let waiter = scope.spawn(|| {
                let _core = cores.take();
                cores.free()
            });
            std::thread::sleep(std::time::Duration::from_millis(20));
            assert!(!waiter.is_finished(), "a take went on with no core free");
            drop(held);
            assert_eq!(waiter.join().unwrap(), 0);
        });
        assert_eq!(cores.free(), 1);
    }

    #[test]
    fn map_keeps_the_order_and_names_every_failure() {
        let items: Vec<u32> = (0..20).collect();
        assert_eq!(map(&items, 3, |item| Ok(item * 2)).unwrap(), items.iter().map(|item| item * 2).collect::<Vec<_>>());
        let error = map(&items, 3, |item| if item % 7 == 3 { Err(Error::new(format!("item {item}"))) } else { Ok(*item) }).unwrap_err().to_string();
        assert!(error.starts_with("3 of 20 tasks failed"), "{error}");
        assert!(error.find("item 3").unwrap() < error.find("item 10").unwrap() && error.find("item 10").unwrap() < error.find("item 17").unwrap(), "{error}");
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
