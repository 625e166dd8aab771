// ----------------------------------------------------------------------------
// spice/runner.rs    ngspice process and result reader
// ----------------------------------------------------------------------------

use std::env;
use std::fs::{self, File};
use std::io;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

use super::error::SpiceError;
use super::output::{self, Measures};

const PROGRAM:      &str = "ngspice";
const KIT:          &str = "ihp-sg13g2";
const DEFAULT_ROOT: &str = "/opt/pdk";
const KIT_INIT:     &str = "libs.tech/ngspice/.spiceinit";
const INIT_FILE:    &str = ".spiceinit";
const DECK_FILE:    &str = "deck.sp";
const OUT_FILE:     &str = "run.out";
const ERR_FILE:     &str = "run.err";
const SEED_LIMIT:   u32  = i32::MAX as u32;

// ---------- Deck

/// Deck text, title first, and the files its control block sources
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Deck {
    text:  String,
    files: Vec<(String, String)>,
}

impl Deck {
    pub fn new(text: impl Into<String>) -> Deck {
        Deck { text: text.into(), files: Vec::new() }
    }

    /// Adds a file written beside the deck in the run folder
    pub fn with_file(mut self, name: impl Into<String>, text: impl Into<String>) -> Deck {
        self.files.push((name.into(), text.into()));
        self
    }

    pub fn text(&self) -> &str {
        &self.text
    }

    pub fn files(&self) -> &[(String, String)] {
        &self.files
    }

    // `set rndseed` in .spiceinit fixes only the control-language random
    // functions; `agauss` parameters and `trrandom` sources follow the
    // `seed` option, so the deck gets that too, right under its title.
    fn seeded(&self, seed: u32) -> String {
        let (title, body) = self.text.split_once('\n').unwrap_or((self.text.as_str(), ""));
        format!("{title}\n.options seed={seed}\n{body}")
    }
}

// ---------- Runner

/// Executable and kit location
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Runner {
    pub program:  PathBuf,
    pub kit_root: PathBuf,
}

impl Default for Runner {
    fn default() -> Runner {
        Runner::new()
    }
}

impl Runner {
    pub fn new() -> Runner {
        let kit_root = env::var_os("PDK_ROOT")
            .filter(|root| !root.is_empty())
            .map_or_else(|| PathBuf::from(DEFAULT_ROOT), PathBuf::from);
        Runner { program: PathBuf::from(PROGRAM), kit_root }
    }

    /// Runs `deck` in a fresh `run_dir` and returns every printed figure,
    /// failing unless each name in `expect` was printed as a finite number.
    pub fn run(
        &self,
        deck: &Deck,
        run_dir: &Path,
        seed: u32,
        expect: &[&str],
    ) -> Result<Measures, SpiceError> {
        if seed == 0 || seed > SEED_LIMIT {
            return Err(SpiceError::Seed { run_dir: run_dir.to_path_buf(), seed });
        }
        let folder_error = |action: &'static str| {
            move |source: io::Error| SpiceError::Folder {
                run_dir: run_dir.to_path_buf(),
                action,
                source,
            }
        };

        // Fresh run folder
        match fs::remove_dir_all(run_dir) {
            Err(source) if source.kind() != io::ErrorKind::NotFound => {
                return Err(folder_error("empty the folder")(source))
            }
            _ => {}
        }
        fs::create_dir_all(run_dir).map_err(folder_error("create the folder"))?;
        fs::write(run_dir.join(DECK_FILE), deck.seeded(seed))
            .map_err(folder_error("write the deck"))?;
        for (name, text) in &deck.files {
            let plain = !name.is_empty() && !name.contains('/') && name != DECK_FILE && name != INIT_FILE;
            if !plain {
                let source = io::Error::new(io::ErrorKind::InvalidInput, format!("{name:?} is not a plain file name"));
                return Err(folder_error("write a sourced file")(source));
            }
            fs::write(run_dir.join(name), text).map_err(folder_error("write a sourced file"))?;
        }

        // Kit start-up file
        let kit_error = |path: PathBuf| {
            move |source: io::Error| SpiceError::Kit {
                run_dir: run_dir.to_path_buf(),
                path,
                source,
            }
        };
        let kit_root = std::path::absolute(&self.kit_root)
            .map_err(kit_error(self.kit_root.clone()))?;
        let kit_init = kit_root.join(KIT).join(KIT_INIT);
        let mut init = fs::read_to_string(&kit_init).map_err(kit_error(kit_init.clone()))?;
        if !init.ends_with('\n') {
            init.push('\n');
        }
        init.push_str(&format!("set rndseed={seed}\n"));

        // ngspice sets its own OpenMP thread count, two unless told, and so
        // overrides OMP_NUM_THREADS; one thread a run keeps runs on their core.
        init.push_str("set num_threads=1\n");
        fs::write(run_dir.join(INIT_FILE), init).map_err(folder_error("write .spiceinit"))?;

        // ngspice process
        let stdout = File::create(run_dir.join(OUT_FILE)).map_err(folder_error("create run.out"))?;
        let stderr = File::create(run_dir.join(ERR_FILE)).map_err(folder_error("create run.err"))?;
        let status = Command::new(&self.program)
            .arg("-b")
            .arg(DECK_FILE)
            .current_dir(run_dir)
            .env("OMP_NUM_THREADS", "1")
            .env("PDK_ROOT", &kit_root)
            .env("PDK", KIT)
            .stdin(Stdio::null())
            .stdout(stdout)
            .stderr(stderr)
            .status()
            .map_err(|source| SpiceError::Launch {
                run_dir: run_dir.to_path_buf(),
                program: self.program.clone(),
                source,
            })?;

        // Output check
        let stdout = fs::read(run_dir.join(OUT_FILE)).map_err(folder_error("read run.out"))?;
        let stderr = fs::read(run_dir.join(ERR_FILE)).map_err(folder_error("read run.err"))?;
        let stdout = String::from_utf8_lossy(&stdout);
        let stderr = String::from_utf8_lossy(&stderr);
        let mut errors = output::error_lines(&stderr);
        errors.extend(output::error_lines(&stdout));
        if !status.success() {
            return Err(SpiceError::Status {
                run_dir: run_dir.to_path_buf(),
                status,
                first_error: errors.into_iter().next(),
            });
        }
        if !errors.is_empty() {
            return Err(SpiceError::Reported { run_dir: run_dir.to_path_buf(), lines: errors });
        }
        output::read(&stdout, expect, run_dir)
    }
}

/// Run with the default runner
pub fn run(deck: &str, run_dir: &Path, seed: u32, expect: &[&str]) -> Result<Measures, SpiceError> {
    Runner::new().run(&Deck::new(deck), run_dir, seed, expect)
}

// ---------- Tests

#[cfg(test)]
mod tests {
    use super::*;

    fn folder(test: &str) -> PathBuf {
        env::temp_dir().join(format!("kaldo-spice-{}-{test}", std::process::id()))
    }

    const DIVIDER: &str = "divider
v1 a 0 1
r1 a b 1k
r2 b 0 2k
.control
op
print v(b)
let vb = v(b)
echo vb = $&vb
.endc
.end
";

    #[test]
    fn divider_prints_its_value() {
        let run_dir  = folder("divider");
        let measures = run(DIVIDER, &run_dir, 1, &["v(b)", "vb"]).expect("divider runs");
        let expected = 2.0 / 3.0;
        assert!((measures["v(b)"] - expected).abs() < 1e-6);
        assert!((measures["vb"] - expected).abs() < 1e-6);

        // Run folder contents
        let init = fs::read_to_string(run_dir.join(INIT_FILE)).expect(".spiceinit is written");
        assert!(init.ends_with("set rndseed=1\nset num_threads=1\n"));
        assert!(run_dir.join(OUT_FILE).is_file() && run_dir.join(ERR_FILE).is_file());
    }

    #[test]
    fn sourced_file_is_written_beside_the_deck() {
        let deck = Deck::new("sourced\n.control\nsource divider.cir\nop\nprint v(b)\n.endc\n.end\n")
            .with_file("divider.cir", "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 2k\n.end\n");
        let measures = Runner::new().run(&deck, &folder("sourced"), 1, &["v(b)"]).expect("sourced circuit runs");
        assert!((measures["v(b)"] - 2.0 / 3.0).abs() < 1e-6);

        let escaping = Deck::new(DIVIDER).with_file("../divider.cir", "x");
        let failure = Runner::new().run(&escaping, &folder("escaping"), 1, &[]);
        assert!(matches!(failure, Err(SpiceError::Folder { .. })));
    }

    #[test]
    fn kit_model_loads() {
        let deck = "hv nmos
vd d 0 1
vg g 0 1
xm1 d g 0 0 sg13_hv_nmos w=1u l=1u
.lib cornerMOShv.lib mos_tt
.control
op
let id = -i(vd)
print id
.endc
.end
";
        let measures = run(deck, &folder("kit"), 1, &["id"]).expect("kit model loads");
        assert!(measures["id"] > 1e-7 && measures["id"] < 1e-3);
    }

    #[test]
    fn syntax_error_fails() {
        let deck = DIVIDER.replace("r2 b 0 2k", "r2 b 0 foo");
        let failure = run(&deck, &folder("syntax"), 1, &["vb"]);
        assert!(matches!(failure, Err(SpiceError::Status { first_error: Some(_), .. })));
    }

    #[test]
    fn unknown_model_fails() {
        let deck = "unknown model
vd d 0 1
xm1 d d 0 0 sg13_hv_nmoz w=1u l=1u
.lib cornerMOShv.lib mos_tt
.control
op
print i(vd)
.endc
.end
";
        let failure = run(deck, &folder("model"), 1, &[]);
        assert!(matches!(failure, Err(SpiceError::Status { .. })));
    }

    #[test]
    fn failed_measure_fails() {
        let deck = "measure
v1 a 0 pulse(0 1 0 1n 1n 5n 10n)
r1 a b 1k
c1 b 0 1p
.control
tran 0.1n 20n
meas tran x when v(b)=100
.endc
.end
";
        match run(deck, &folder("measure"), 1, &[]) {
            Err(SpiceError::Reported { lines, .. }) => {
                assert!(lines.iter().any(|line| line.ends_with("failed!")));
            }
            other => panic!("expected printed errors, got {other:?}"),
        }
    }

    #[test]
    fn missing_name_fails() {
        let failure = run(DIVIDER, &folder("missing"), 1, &["vb", "absent"]);
        match failure {
            Err(SpiceError::Missing { names, .. }) => assert_eq!(names, ["absent"]),
            other => panic!("expected a missing figure, got {other:?}"),
        }
    }

    #[test]
    fn nan_fails() {
        let deck = DIVIDER.replace("op\n", "op\nlet big = 1e300*1e300\nlet z = big - big\nprint z\n");
        let failure = run(&deck, &folder("nan"), 1, &[]);
        assert!(matches!(failure, Err(SpiceError::NonFinite { ref name, .. }) if name == "z"));
    }

    #[test]
    fn unparsable_value_fails() {
        let deck = DIVIDER.replace("op\n", "op\necho word = high\n");
        let failure = run(&deck, &folder("unparsable"), 1, &["word"]);
        assert!(matches!(failure, Err(SpiceError::Unparsable { ref text, .. }) if text == "high"));
    }

    #[test]
    fn missing_executable_fails() {
        let runner = Runner { program: PathBuf::from("ngspice-absent-kaldo"), ..Runner::new() };
        let failure = runner.run(&Deck::new(DIVIDER), &folder("launch"), 1, &[]);
        assert!(matches!(failure, Err(SpiceError::Launch { .. })));
    }

    #[test]
    fn seed_outside_range_fails() {
        let failure = run(DIVIDER, &folder("seed-range"), 0, &[]);
        assert!(matches!(failure, Err(SpiceError::Seed { seed: 0, .. })));
    }

    #[test]
    fn same_seed_repeats_random_values() {
        let deck = "random
.param spread = agauss(1k, 100, 1)
v1 a 0 1
r1 a 0 {spread}
.control
op
let resistance = -1/i(v1)
print resistance
let uniform = sunif(1)
print uniform
.endc
.end
";
        let run_dir = folder("seed");
        let names   = ["resistance", "uniform"];
        let first   = run(deck, &run_dir.join("first"), 3, &names).expect("first run");
        let second  = run(deck, &run_dir.join("second"), 3, &names).expect("second run");
        let other   = run(deck, &run_dir.join("other"), 4, &names).expect("other run");
        assert_eq!(first, second);
        assert_ne!(first["resistance"], other["resistance"]);
        assert_ne!(first["uniform"], other["uniform"]);
    }
}
