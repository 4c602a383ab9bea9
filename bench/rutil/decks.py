"""Pieces of bench decks that several benches share: supplies, the 50 Ohm clock source and kit-buffered codes."""

KIT_BUFFER = "bufx2_asap7_75t_l"
EDGE_10_90 = 30e-12


def supplies():
    return "vdd vdd 0 {vdd}\nvss vss 0 0\n"


def clock(node, period, delay=100e-12, duty=0.5, name="clk"):
    """A clock with 30 ps 10-90 % edges through 50 Ohm into node."""
    ramp = EDGE_10_90 / 0.8
    high = duty * period - ramp
    return (f"v{name} {name}_src 0 pulse(0 {{vdd}} {delay:.6g} {ramp:.6g} {ramp:.6g} {high:.6g} {period:.6g})\n"
            f"r{name} {name}_src {node} 50\n")


def codes(levels, supply="vdd"):
    """Each control input driven from a fixed level through a kit buffer, so that it sees a real edge and drive.
    A level may also be a PWL source text, for an input that steps during the run."""
    lines = []
    for node, level in levels.items():
        source = f"pwl({level})" if isinstance(level, str) else f"{{{int(bool(level))}*vdd}}"
        lines.append(f"v{node}_code {node}_code 0 {source}")
        lines.append(f"x{node}_buf {node}_code {supply} vss {node} {KIT_BUFFER}")
    return "\n".join(lines) + "\n"


def open_line():
    """The line with its input buffer and biases, loaded as in the loop: the PFD on ph0 and ph10, and the bias and
    control bias feeding a disabled pump. vctrl and the codes b0, b1, pdn, en and preset come from the bench."""
    return ("xinbuf clk_in ref refh reff refd vdd vss rutil_inbuf\n"
            "xbias pdn ibcp ibdl rdy vdd vss rutil_bias\n"
            "xvcbias vctrl ibdl pdn vcn vcp ipump vdd vss rutil_vcbias\n"
            "xline ref refh pdn vcn vcp b0 b1 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 hold vdd vss rutil_dline\n"
            "xpfd ph0 ph10 en up upb dn dnb vdd vss rutil_pfd\n"
            "xcp up upb dn dnb en preset ibcp ipump vctrl vdd vss rutil_cp\n")
