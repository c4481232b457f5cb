"""sa_latch benches, rendered from the templates in ambra/templates."""

from .views import TEMPLATES

# timing of one strobe: the switches open, then SAE rises a gate delay later. The PMOS pair decides
# in up to 5 ns at the PMOS-only bench's common mode (ss_hot), so the decision is read 5.8 ns after SAE.
STROBE = {"t_open": 2.0, "t_open_end": 2.05, "t_strobe": 2.2, "t_strobe_end": 2.25,
          "t_sample": 8.0, "t_stop": 8.5}
SPAN_V = 0.1
RESOLUTION_V = 1e-4


def bisection_steps(span=SPAN_V, resolution=RESOLUTION_V):
    """Two bracket checks plus enough halvings of 2 * span to reach the resolution."""
    halvings = 0
    width = 2 * span
    while width / 2 ** halvings > resolution:
        halvings += 1
    return halvings + 2


def _search():
    return {"span": SPAN_V, "span_mv": f"{SPAN_V * 1e3:g}", "steps": bisection_steps()}


def render(name, **values):
    return TEMPLATES.get_template(name).render(timing=STROBE, search=_search(), **values)


def offset_control(source):
    """Sources and control script of the xschem offset bench around one sa_latch."""
    # xschem cuts a code block at its first double quote, so this script uses none
    return render("offset.spice.j2", source=source, outputs=lambda i: ("OUTP", "OUTN"))


def gain_deck(header, subcircuit, source):
    return render("offset_gain.spice.j2", header=header, subcircuit=subcircuit, source=source,
                  outputs=lambda i: (f"OUTP{i}", f"OUTN{i}"))


def monte_carlo_deck(header, subcircuit, source, count, seed, v_cm, nets):
    return render("offset_mc.spice.j2", header=header, subcircuit=subcircuit, source=source, count=count,
                  seed=seed, v_cm=v_cm, nets=nets, outputs=lambda i: (f"OUTP{i}", f"OUTN{i}"))


def pair_deck(header, lines, count, seed, supply=None):
    return render("pair_mc.spice.j2", header=header, lines=lines, count=count, seed=seed, supply=supply)


def decision_deck(header, subcircuit, source, points):
    """One strobe of a latch copy at each point, a dict of v_cm and v_diff in volts."""
    return render("decision.spice.j2", header=header, subcircuit=subcircuit, source=source, points=points)


def cell_read_deck(header, clamp, v_clamp, r_load, resistances):
    """Operating point of the load, the clamp and one cell resistance after another (the cell's
    resistance includes the access and switch resistances)."""
    return render("cell_read.spice.j2", header=header, clamp=clamp, v_clamp=v_clamp, r_load=r_load,
                  resistances=resistances)
