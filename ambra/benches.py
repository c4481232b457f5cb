"""Testbench sources, written as xschem schematics around the cell symbols."""

# xschem cuts a code block at its first double quote, so the control script uses none
OFFSET_CONTROL = """\
.param vd=0
.param vcm={{vdd*{cm_fraction:.5f}}}
VDD VDD 0 {{vdd}}
VSS VSS 0 0
VSP SP 0 {{vcm+vd/2}}
VSN SN 0 {{vcm-vd/2}}
RL SP VIN {r_load:.6g}
RREF SN VREF {r_reference:.6g}
CVIN VIN 0 {c_vin:.4g}
CVREF VREF 0 {c_vref:.4g}
VTRACK TRACK 0 PWL(0 {{vdd}} {t_open}n {{vdd}} {t_open_end}n 0)
VSAE SAE 0 PWL(0 0 {t_strobe}n 0 {t_strobe_end}n {{vdd}})
.control
let lo = -{span}
let hi = {span}
let bracket = 0
let step = 0
while step < {steps}
  if step = 0
    let vdiff = lo
  else
    if step = 1
      let vdiff = hi
    else
      let vdiff = (lo + hi) / 2
    end
  end
  alterparam vd = $&vdiff
  reset
  tran 10p {t_stop}n
  meas tran decp find v(OUTP) at={t_sample}n
  meas tran decn find v(OUTN) at={t_sample}n
  let margin = decp - decn
  set margin = $&margin
  destroy all
  let margin = $margin
  if step = 0
    if margin < 0
      let bracket = bracket + 1
    end
  end
  if step = 1
    if margin > 0
      let bracket = bracket + 1
    end
  end
  if step > 1
    if margin > 0
      let hi = vdiff
    else
      let lo = vdiff
    end
  end
  let step = step + 1
end
if bracket = 2
  let offset_mv = (lo + hi) / 2 * 1000
  print offset_mv
else
  echo offset search not bracketed within {span_mv:g} mV
end
.endc
"""

# timing of one strobe: the switches open, then SAE rises a gate delay later
STROBE = {"t_open": 2.0, "t_open_end": 2.05, "t_strobe": 2.2, "t_strobe_end": 2.25,
          "t_sample": 5.5, "t_stop": 6.0}
SPAN_V = 0.1
RESOLUTION_V = 1e-4


def bisection_steps(span=SPAN_V, resolution=RESOLUTION_V):
    """Two bracket checks plus enough halvings of 2 * span to reach the resolution."""
    halvings = 0
    width = 2 * span
    while width / 2 ** halvings > resolution:
        halvings += 1
    return halvings + 2


def offset_control(source):
    return OFFSET_CONTROL.format(span=SPAN_V, span_mv=SPAN_V * 1e3, steps=bisection_steps(), **STROBE,
                                 **source)


def copies_control(count, apply, after_apply=()):
    """Bisect the input difference of `count` latch copies in one deck, one strobe per step.

    `apply(i)` gives the lines that set copy i to the difference vdiff[i]. Every copy prints
    offset[i] in mV, or says that it was not bracketed.
    """
    # two slots at least, because ngspice will not index a vector of one
    slots = max(count, 2)
    lines = [".control", f"let lo = vector({slots}) * 0 - {SPAN_V}", f"let hi = vector({slots}) * 0 + {SPAN_V}",
             f"let bracket = vector({slots}) * 0", "let vdiff = lo", "let step = 0",
             f"while step < {bisection_steps()}",
             "  if step = 0", "    let vdiff = lo", "  else", "    if step = 1", "      let vdiff = hi",
             "    else", "      let vdiff = (lo + hi) / 2", "    end", "  end"]
    for i in range(count):
        lines += apply(i)
    lines += list(after_apply) + [f"  tran 10p {STROBE['t_stop']}n"]
    for i in range(count):
        lines += [f"  meas tran up{i} find v(OUTP{i}) at={STROBE['t_sample']}n",
                  f"  meas tran down{i} find v(OUTN{i}) at={STROBE['t_sample']}n",
                  f"  let margin = up{i} - down{i}", f"  set margin{i} = $&margin"]
    lines += ["  destroy all"]

    # bracket checks, then halving
    for i in range(count):
        lines += [f"  let margin = $margin{i}",
                  "  if step = 0", "    if margin < 0", f"      let bracket[{i}] = bracket[{i}] + 1",
                  "    end", "  end",
                  "  if step = 1", "    if margin > 0", f"      let bracket[{i}] = bracket[{i}] + 1",
                  "    end", "  end",
                  "  if step > 1", "    if margin > 0", f"      let hi[{i}] = vdiff[{i}]", "    else",
                  f"      let lo[{i}] = vdiff[{i}]", "    end", "  end"]
    lines += ["  let step = step + 1", "end"]

    for i in range(count):
        lines += [f"let offset = (lo[{i}] + hi[{i}]) / 2 * 1000", f"let found = bracket[{i}]",
                  "if found = 2", f"  echo \"offset[{i}] = $&offset\"", "else",
                  f"  echo \"offset[{i}] not bracketed\"", "end"]
    lines += [".endc", ".end"]
    return "\n".join(lines)
