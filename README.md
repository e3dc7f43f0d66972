# aglet-gauge

aglet-gauge is a library QA kit for SKY130. It runs inside Magic 8.3 in batch mode with the
sky130A tech file and checks a standard-cell library against its template: abutment, wells
and taps, the manufacturing grid, pin access, and LEF against layout. It is proved on ag12t,
a 12-track library of clocking cells drawn for this project, together with a study of a
clock-gated pulsed latch re-sized for SKY130.

## 1. The ag12t library

Every ag12t cell sits on one template, given in `template/ag12t.tcl` and summarised in the
following table.

| item                 | value                                                  |
|----------------------|--------------------------------------------------------|
| height               | 4.08 um, 12 tracks of 0.34 um                          |
| site                 | `ag12t_site`, 0.46 x 4.08 um, CLASS CORE, SYMMETRY Y   |
| rails                | metal1, 0.48 um, VGND on y = 0, VPWR on y = 4.08       |
| li1 under the rails  | 0.17 um, mcons at x = 0.23 + 0.46 k                    |
| signal pins          | li1                                                    |
| nwell                | y = 1.90 to 4.27 um, 0.19 um past each side            |
| implants             | nsdm below y = 1.90 um, psdm and hvtp above            |
| tap                  | `ag12t_tap_1`, one every 28 um of row                  |
| devices              | sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt, 1.8 V |

Each cell folder in `cells/` holds a Magic generator (`<cell>.tcl`), the layout it writes
(`<cell>.mag`), a schematic written apart from the layout (`<cell>.spice`), a functional
Verilog model (`<cell>.v`) and the LEF that Magic writes (`<cell>.lef`). The drawn cells are
listed below.

| cell             | sites | ports                                  |
|------------------|-------|----------------------------------------|
| `ag12t_inv_1`    | 3     | A, Y, VGND, VNB, VPB, VPWR             |
| `ag12t_tap_1`    | 1     | VGND, VPWR (wells tied inside)         |
| `ag12t_fill_1`   | 1     | VGND, VNB, VPB, VPWR                   |
| `ag12t_dlxtp_1`  | 13    | D, GATE, Q, VGND, VNB, VPB, VPWR       |
| `ag12t_dlclkp_1` | 12    | CLK, GATE, GCLK, VGND, VNB, VPB, VPWR  |

The sizing of each cell is given in `doc/sizing.rst`. Each cell is sized against the kit's
cell of the same function, extracted from the kit's own layout by `signoff extract` with
`signoff/hd_ref.toml` and run in the same bench. Cells still to come, and every other open
item, are listed in `signoff/pending`.

## 2. Set-up

The project needs a machine with Magic 8.3, Netgen, ngspice, KLayout, Tcl 8.6 with tcllib,
GNU make and the sky130A kit under `$PDK_ROOT`. It also needs the machine's `signoff`
command, which is the project's sign-off: only a run whose last line is `SIGNOFF PASS` is
signed off, and `SIGNOFF OPEN` means that every failing item is still an open row of
`signoff/pending`.

Two commands do all the work:

```
make gauge       # the gauge on every ag12t cell and its committed LEF
make test        # the kit's reference cells, unit tests, rebuild, gauge on ag12t and
                 # on the kit, signoff run, and the check of the open items
```

`.ci/run` installs what it uses and calls `make test`. `make signoff` rebuilds the layouts
and views and runs `signoff run signoff/ag12t.toml` alone.

## 3. The gauge

`bin/aglet-gauge` starts Magic in batch mode with the kit's magicrc, loads the `aglet_gauge`
package from `gauge/` and judges the given cells against a template table.

```
bin/aglet-gauge --template template/ag12t.tcl --mag cells/*/*.mag \
    --lef lef/ag12t_site.lef cells/*/*.lef [--only grid,lef] [--rows FILE] [--list] [--out DIR]
```

Each finding is one line on stdout and one row of `findings.tsv` in the run folder, with
its location in microns in the cell's frame:

```
FINDING lef/obs_missing ag12t_dlxtp_1 at (1.125, 2.715) um: li1 within ... lies outside every PIN and no OBS covers it
```

The last line is `GAUGE PASS` (exit 0), `GAUGE FINDINGS <n>` (exit 1, or 0 with `--list`)
or `GAUGE ERROR <reason>` (exit 2). A missing or garbled input, a .mag without a boundary
or a bad template is an error that names the input. The checks built so far are listed
below.

| check  | rules                                                                                         |
|--------|-----------------------------------------------------------------------------------------------|
| `grid` | offgrid, width, height, origin, rail, pin_layer                                               |
| `lef`  | size, site, foreign, macro_missing, pin_missing, pin_use, pin_label, obs_missing, obs_phantom |
| `abut` | shared_mismatch, spacing_risk, inner_on_side                                                  |
| `wells`| nwell_edge, nwell_notch, nwell_join, device_well, tap_reach                                   |
| `access`| no_access                                                                                    |

Every limit comes from the template table, and every length is kept in the integer units
of the .mag it came from, never in floating-point microns. `--rows FILE` adds placed rows
(a .mag of instances of the given cells) to the tap-reach check. The rules are described
in `doc/gauge.rst`.

## 4. Targets

The make targets are listed below. Built files go under `build/`, which is never committed.

| target          | result                                                                  |
|-----------------|-------------------------------------------------------------------------|
| `gauge`         | the gauge on ag12t, run folder `build/gauge/ag12t`                      |
| `gauge-kit`     | the gauge on the kit's hd cells, writes `doc/gauge-sky130_fd_sc_hd.rst` |
| `mag`           | `build/mag/<cell>.mag` from each generator                              |
| `mag-update`    | copies the built layouts over the committed ones                        |
| `views`         | GDS, LEF, extraction and netlist of each cell in `build/`               |
| `lef`           | copies the built LEF over the committed one                             |
| `signoff`       | `signoff run signoff/ag12t.toml`                                        |
| `pending-check` | confirms the reason of every open row after a signoff run               |
| `kit-ref`       | the kit's reference cells extracted from their layouts, `build/kitref/` |
| `sizing`        | the sizing sweeps of `doc/sizing.rst`, after `kit-ref`                  |
| `compare-decks` | the comparison decks `bench/*_compare.sp` from the chosen points        |
| `compare`       | the extracted drawn cells beside the kit's in the sizing benches        |
| `tests`         | the Tcl unit tests alone                                                |

`make test` never copies a built view over a committed one. `signoff run` compares the
committed layouts and LEF with the ones just built (`[[rebuilt]]`), so a commit whose LEF
lags its layout fails CI. After a change to a generator, run `make mag-update lef` and
commit the results with it.
