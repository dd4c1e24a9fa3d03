"""Schematic writer pieces: xschem lines for one kit device with a lab_pin on each pin, and a text.

Shared by rowdec_gen.py and ladder_gen.py.
"""


def device(out, kind, name, x, y, d, g, s, w, l):
    """Append a device at (x, y), rotation 0, W and L in um, with a lab_pin on each of its four pins."""
    model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    body = "VSS" if kind == "n" else "VDD"
    out.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nl={l:.2f}u\nw={w:.2f}u\n"
               f"ng=1\nm=1\nmodel={model}\nspiceprefix=X\n}}")
    # nmos: D top, S bottom; pmos: S top, D bottom
    top, bot = (d, s) if kind == "n" else (s, d)
    out.append(f"C {{lab_pin.sym}} {x + 20} {y - 30} 0 1 {{name=l_{name}_t lab={top}}}")
    out.append(f"C {{lab_pin.sym}} {x - 20} {y} 0 0 {{name=l_{name}_g lab={g}}}")
    out.append(f"C {{lab_pin.sym}} {x + 20} {y + 30} 0 1 {{name=l_{name}_b lab={bot}}}")
    out.append(f"C {{lab_pin.sym}} {x + 20} {y} 0 1 {{name=l_{name}_k lab={body}}}")


def text(out, s, x, y, size=0.22):
    """Append a text at (x, y)."""
    out.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")
