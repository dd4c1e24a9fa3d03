"""Reads ngspice ASCII raw files (`set filetype=ascii` then `write FILE ...`) into numpy arrays."""
import numpy as np


def read(path):
    """Returns a list of plots, each a dict: name -> numpy array (real; complex data as complex)."""
    plots = []
    with open(path) as f:
        lines = f.read().splitlines()
    i = 0
    while i < len(lines):
        if not lines[i].startswith("Title:"):
            i += 1
            continue
        head = {}
        names = []
        i += 1
        while i < len(lines) and not lines[i].startswith("Variables:"):
            k, _, v = lines[i].partition(":")
            head[k.strip()] = v.strip()
            i += 1
        nvar, npts = int(head["No. Variables"]), int(head["No. Points"])
        cplx = "complex" in head.get("Flags", "")
        i += 1
        for _ in range(nvar):
            names.append(lines[i].split()[1].lower())
            i += 1
        if not lines[i].startswith("Values:"):
            raise ValueError(f"{path}: no Values section")
        i += 1
        vals = []
        while len(vals) < nvar * npts:
            for tok in lines[i].split()[(1 if len(vals) % nvar == 0 else 0):]:
                if cplx:
                    re, im = tok.split(",")
                    vals.append(complex(float(re), float(im)))
                else:
                    vals.append(float(tok))
            i += 1
        data = np.array(vals).reshape(npts, nvar)
        plots.append({n: data[:, k] for k, n in enumerate(names)})
    if not plots:
        raise ValueError(f"{path}: no plot")
    return plots
