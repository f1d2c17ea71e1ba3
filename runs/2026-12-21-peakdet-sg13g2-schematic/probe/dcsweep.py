import pathlib
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[3] / "tests"))
import test_design_peakdet as t

# write phase, CH held by a source, in swept from 5 mV under CH to 15 mV over it in 0.1 mV steps
kit = "sg13g2"
for corner, celsius, level in [("ff", 85, 1.0), ("tt", 27, 1.0), ("ss", 85, 1.0), ("ff", 85, 0.6), ("ff", 85, 0.2)]:
    folder = pathlib.Path(tempfile.mkdtemp())
    control = [f"dc vin {level - 0.005} {level + 0.015} 0.0001", "let ich = -i(vch)",
               "meas dc charging min ich", "meas dc drained max ich",
               "let n = length(ich)", "let k = 1", "let falls = 0", "let worst = 0",
               "while k < n", "  let dd = ich[k] - ich[k - 1]", "  if dd > 1e-9", "    let falls = falls + 1",
               "  end", "  if dd > worst", "    let worst = dd", "  end", "  let k = k + 1", "end",
               "print falls worst"]
    values = t.simulate(kit, folder, corner, celsius, t.phase(kit, "write", level, level), control)
    print(f"{corner} {celsius} C, CH {level} V: most charging {-values['charging'] * 1e6:.3f} uA, "
          f"most drained {values['drained'] * 1e9:.3f} nA, steps where charging falls {values['falls']:.0f}, "
          f"largest fall {values['worst'] * 1e9:.3f} nA")
