# Valdrin

Valdrin is an RF layout library for the IHP SG13G2 process, written as Magic Tcl generators. It is proven by one macro built only from its primitives: `cmcd_pa`, a 2.45 GHz current-mode class-D power amplifier with a cascode switch pair and its driver. Every primitive is built from source, checked and characterised after extraction at three corners.

The design manual is `doc/design.rst`, and the project's review table is `doc/design_review.rst`. The specification is the pair of locked limits files `signoff/cmcd_pa.limits.toml` and `signoff/rflib.limits.toml`. What is not met or not built yet is listed in `signoff/pending`.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, benches at every corner, the lock and the planted faults |
| Magic 8.3 | layout generators (`lib/`) and the readback in the tests |
| ngspice 45 | benches, through `signoff` |
| Netgen, KLayout | used by `signoff` for LVS and DRC |
| Python 3 with the `klayout` module | the ring check (`lib/ring_check.py`) |
| Python 3 with numpy and scipy | the FFT post-processing of the load voltage (`bench/fft.py`) |
| gnuplot | the plots of the studies (`study/*.gp`), outside CI |
| tclsh 8.6 with tcltest | generators' driver and the tests |
| GNU make | the two commands below |

The IHP SG13G2 kit must be installed as `$PDK_ROOT/ihp-sg13g2` (`PDK_ROOT` defaults to `/opt/pdk`).

A configuration is signed off only when the last line of `signoff run` is `SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that failed is on the pending list, and is not a sign-off.

## Commands

    make          # builds every layout into build/, runs the ring check on every layout with a guard ring
                  # and runs the switch bench at the typical corner
    make test     # runs every test; the last line is "N passed, N failed"
    make signoff  # signs off both configurations with signoff run, then runs the tests in tests/record

`make test` needs only what `make` builds. Three comparisons read the record that `signoff run signoff/rflib.toml` leaves in `build/signoff/rflib`: the driver's duty spread and the cross-coupled pair's mismatch spread against estimates from the kit's mismatch parameters, and the bank's full-scale capacitance against a hand value. They are in `tests/record/`, and `make signoff` runs them after the sign-off (`make record` runs them alone on the last record). Without a record they fail, naming `make signoff`.

| Command, on a fresh clone | 8 cores | 2 cores |
|---|---|---|
| `make` | 5 s | 6 s |
| `make test` | 1 min 24 s | 1 min 13 s |
| `make signoff` | 4 min 34 s (27.7 CPU-minutes) | 12 min 22 s (24.4 CPU-minutes) |

The times are from one fresh clone each with an empty `HOME`, the three commands in this order, on 2026-12-22. The eight-core column was taken with the amplifier's bank `bank_pa` and its bench in the `rflib` sign-off, with nothing else on the machine. The two-core column is older: it was taken before `bank_pa`, pinned with `taskset -c 0,1`, and its `make test` in a clone that had run `.ci/run`. With `bank_pa`, the whole `.ci/run` pinned to two cores took 16 min 43 s (30.0 CPU-minutes). With the amplifier's driver `drv_pa` and its bench added to the `rflib` sign-off, the whole `.ci/run` took 6 min 56 s (33.9 CPU-minutes) on eight cores, and 17 min 5 s (31.1 CPU-minutes) pinned to two cores, each on a fresh clone with an empty `HOME` (2026-12-23). After the fifth review's repairs, whose drain charge test adds one short `signoff sim`, it took 6 min 59 s (34.7 CPU-minutes) on eight cores and 17 min 0 s (30.6 CPU-minutes) pinned to two cores (2026-12-23). `make test` runs its suites one at a time, so it takes about as long on either.

`.ci/run` is the CI entry point: it installs what is missing, runs the three commands in this order and prints `signoff/pending`.

## Layout

| Folder | Contents |
|---|---|
| `lib/` | Magic Tcl generators, one primitive per file, the shared drawing helpers, the build script and the ring check |
| `cells/` | one parameter file per built cell, naming its generator |
| `spice/` | hand-written SPICE netlist of each cell |
| `bench/` | ngspice decks, the lumped inductor model, the FFT post-processing, the device stress monitor and the bank's nominal code |
| `study/` | studies outside CI, with the tables that their scripts generate |
| `signoff/` | sign-off configurations, the locked limits and `pending` |
| `tests/` | tcltest suites, `cases/`, `fixtures/`, `faults/` and `misses` |
| `doc/` | design manual and review table |
