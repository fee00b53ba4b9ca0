# nov-probe: chop_div N = 10 at MCLK 10.24 MHz (measurement probe, not merged)

Proposed fix for amp_offset_post (R+C): f_chop stays 10 kHz, non-overlap one master period = 97.7 ns
instead of 781 ns. Measured 2026-12-16 in the worktree of branch nov-probe (cores 2-7). The committed
datasheets, spec conditions and READMEs have NOT been regenerated: they still say N = 7 / 1.28 MHz.
N = 7 reference figures below were measured in the same tree, with the same extracted netlists, by
patching the process back to N = 7 / 1.28 MHz (replay_file(stages=7), benches.MCLK_HZ = 1.28e6).

## Clock path (replayed/XSPICE fast divider + transistor-level shifters, 0.5 pF per 3.3 V output)

| condition | f_chop (Hz) | non-overlap, 10 % AVDD (ns) | duty PH1 (%) | PH1 rises |
|---|---|---|---|---|
| tt 27 C 1.8/3.3 V, fast divider | 9999.995 | 97.00 | 49.902 (511/1024) | 2/2 |
| ss -40 C 1.62/3.6 V, fast divider | 9999.995 | 96.94 | 49.902 | 2/2 |
| ff 85 C 1.98/3.0 V, fast divider | 9999.995 | 96.94 | 49.902 | 2/2 |
| tt 27 C 1.8/3.3 V, transistor level, 1 ns max step | 9999.995 | 97.12 | | 2/2, 1027 MCLK edges |

## Amplifier offset, clock block driving the switches, tt 27 C 3.3 V (uV)

| view / resistor model | N = 7 (1.28 MHz) | N = 10 (10.24 MHz) |
|---|---|---|
| schematic, nominal, stand-in | -0.80 | -0.65 |
| schematic, MC seeds 1-4 stand-in, abs(mean)+3 sigma | 11.38 (mean -2.97, sigma 2.80) | 9.59 (mean -2.44, sigma 2.38) |
| C-only, nominal, stand-in (extraction B) | -7.10 | -1.08 |
| C-only, MC seeds 1-4 stand-in (CI form, extraction B), abs(mean)+3 sigma | 14.23 (mean -3.93, sigma 3.43) | 8.80 (mean 1.26, sigma 2.51) |
| R+C, nominal, kit R | -10.44 | -1.51 |
| R+C, MC seeds 1-4 kit R, abs(mean)+3 sigma | 16.87 (mean -7.44, sigma 3.14) | 8.24 (mean 0.88, sigma 2.45) |
| C-only, nominal, kit R, ff 85 C 3.6 V | -12.77 | -2.40 |
| R+C, nominal, sf -40 C 3.3 V | -16.52 (kit R) | -3.18 (kit R fell back to the stand-in) |

Nonoverlap probe (C-only, stand-in, extraction A): voltage sources 100 ns -1.48, 98 ns -1.33,
781 ns -7.20; clock block N = 10 -1.22 (10 kHz ripple 0.94 mV; 781 ns sources 2.58 mV).
Two extractions of the same layout (A, B) differ only in element order (same content sorted) and
move the nominal offset by ~0.14 uV (-1.22 vs -1.08 at N = 10).

## Divider supply, transistor level, tt 27 C 1.8/3.3 V, one chop period, 0.5 pF loads

I(DVDD) 1.815 uA, MCLK input 0.284 uA, I(AVDD) 0.059 uA: 2.16 uA against clk_supply <= 10 uA
(N = 7 datasheet: 0.192 / 0.027 / 0.059). 1 ns max step, every MCLK edge (1027) and PH edge present;
over the first 258 master periods (26.3 us) 1 ns max step gives I(DVDD) 1.821 / MCLK 0.282 uA, 0.2 ns
1.840 / 0.292 uA (same edge counts): the 1 ns figure reads ~1-3 % low. Run time 744 s (1 ns, one
chop period); 0.2 ns took 726 s for a quarter period (a full period would be ~45 min).

## The change itself (for the session that adopts it)

`nov_probe.patch` beside this file is the probe's code change against main of 2026-12-16
(`git apply blocks/clocks/nov_probe.patch`): STAGES / `chop_div #(N)` = 10, MCLK_HZ = 10.24e6 in
blocks/clocks (synth, benches, fastmodel defaults), blocks/amplifier/benches.py and
blocks/selftest/system.py; the replay's stop-time check tolerance (ngspice writes 6 digits:
51.5859375 us read back as 51.5859 us); tests with N = 7 built in (test_clocks_schematic flip-flop
count, test_amp_clockpath window of 2**(N-1)+6 master periods, test_clocks_divider missing stage);
report strings. With it the quick clock and clock-path tests passed (21 passed) and the divider and
clock-cell sign-off passed (4 passed, 1 skipped).

Still to do when adopting it: regenerate blocks/clocks/datasheet.md (`make clocks`: amp_supply_post
reads the divider current from it), the amplifier's datasheet and post-layout long forms, the
self-test's long form, chop_clk.sch/.sym (`python -m blocks.clocks.schematic`: "MCLK/128"), the spec
conditions that say 1.28 MHz (clk_f_chop, clk_supply) and the reasons that say 781 ns / 63 periods
(clk_nonoverlap, clk_duty_error), the READMEs and labs/05/handout.md; decide TMAX_HD (1 ns kept every
edge at 10.24 MHz here; the kit note asks for a check).
