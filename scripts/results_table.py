"""Writes the README's tables of results from one sign-off run.

Usage: results_table.py CLONE DATE COMMIT
CLONE holds build/signoff/oribias from the run; the other arguments name the run. The
tables go to standard output, and README.md carries them as this script wrote them.
"""
import json, sys, re, pathlib
if len(sys.argv) != 4:
    sys.exit(__doc__)
root = pathlib.Path(sys.argv[1])
run_date, commit = sys.argv[2:4]
rep = json.load(open(root/'build/signoff/oribias/report.json'))
items = {it['name']: it for it in rep['checks']['spec']['items']}
def txt(n): return items[n]['text']
spec = root/'build/signoff/oribias/spec'
def vals(bench, corner, name):
    out=[]
    for l in open(spec/bench/corner/'run.log'):
        m=re.match(rf'^{name} = ([-0-9.eE+]+)\s*$', l.strip())
        if m: out.append(float(m.group(1)))
    return out
iout_tt = vals('dc','tt','iout_ua')
idd_tt = vals('dc','tt','idd_ua')
wake_tt_iout = vals('wake','tt','iout_ua')
settle_tt = vals('wake','tt','settle_us')
ready_tt = vals('wake','tt','ready_us')
rows = [
 ('iout','Each output current at 1.0 V','12 to 28 uA'),
 ('line','Output change, VDDA 1.62 to 1.98 V','at most 3%'),
 ('compliance','Output change, output 0.4 to 1.6 V','at most 1%'),
 ('noise','Output noise at 100 kHz','at most 6 pA/rtHz'),
 ('settle','Outputs within 1% after en, every burst','at most 5 us'),
 ('startup_ramp','Each output after a 1 us and a 100 us VDDA ramp','12 to 28 uA'),
 ('startup_off','Start-up current in steady state','at most 10 nA'),
 ('stability','Phase margin of the reference loop','at least 60 deg'),
 ('pd_current','VDDA current in power-down, ff, VCCD 0, 1.62, 1.98 V','at most 100 nA'),
 ('pd_logic','VCCD current in power-down, ff (stretch)','none'),
 ('active_current','VDDA current, outputs excluded, tt','at most 60 uA'),
 ('function_tt','Each output when ready rises, whole circuit, tt','12 to 28 uA'),
 ('function','Each output when ready rises, whole circuit','12 to 28 uA'),
 ('mismatch','Output mismatch, sigma of 30 samples, tt (stretch)','at most 0.5%'),
 ('ramp_ready','Outputs at ready against final, VDDA ramp (project row)','at most 1%'),
]
print(f"Every figure below comes from one run: `bash .ci/run` on a clean clone of commit {commit},")
print(f"on {run_date}, whose `signoff run signoff/oribias.toml` wrote")
print("`build/signoff/oribias/report.json` and ended SIGNOFF OPEN. All are simulations of the")
print("schematic netlists with estimated wire loads (no layout is drawn yet), at the")
print("specification's corners: tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors")
print("high) and ff (1.98 V, 85 C, low).")
print()
print("At the typical corner:")
print()
print("| Figure | Target or limit | Result |")
print("|---|---|---|")
print(f"| Output currents iout1 to iout4 (dc bench) | 20 uA | {', '.join(f'{v:.2f}' for v in iout_tt)} uA |")
print(f"| Output currents when ready rises (wake bench, burst 1) | 20 uA | {', '.join(f'{v:.2f}' for v in wake_tt_iout[:4])} uA |")
print(f"| Active analog current | about 40 uA, at most 60 | {idd_tt[0]:.1f} uA |")
print(f"| Settle time, bursts 1 to 3 | at most 5 us | {', '.join(f'{v:.2f}' for v in settle_tt)} us |")
print(f"| ready after en, bursts 1 to 3 | | {', '.join(f'{v:.2f}' for v in ready_tt)} us |")
print()
print("Every row, with its worst figure over the corners (signoff's own words):")
print()
print("| Row | What | Limit | Worst figure | Status |")
print("|---|---|---|---|---|")
notes = rep['checks']['spec']['notes']
for n, what, lim in rows:
    if n in items:
        it = items[n]
        t = it['text'].split(' [open:')[0]
        status = {'pass': 'met', 'fail': 'missed, pending'}[it['status']]
    else:
        found = [x for x in notes if x.startswith(f'stretch row {n}, ')]
        if len(found) != 1:
            sys.exit(f'results_table: row {n} is neither an item nor a stretch note of the report')
        t = found[0].split(', ', 1)[1]
        status = 'stretch, reported'
    print(f"| {n} | {what} | {lim} | {t} | {status} |")
for n in ['model','logic_bench','logic_reset','slack_setup','slack_hold','route']:
    print(f"| {n} | not built yet | | {items[n]['text']} | pending |")
