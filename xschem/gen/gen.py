"""Junction areas and perimeters of kit MOS fingers, for the schematic writers in this folder."""
def junc(w, ng):
    """as, ad, ps, pd (SI) for ng fingers: end strips 0.34 um, interior 0.38 um (kit stdcell convention)."""
    wf = w/ng
    A = {'s':0.0,'d':0.0}; P = {'s':0.0,'d':0.0}
    for i in range(ng+1):
        t = 's' if i % 2 == 0 else 'd'
        ln = 0.34e-6 if i in (0, ng) else 0.38e-6
        A[t] += wf*ln; P[t] += 2*(wf+ln)
    return A['s'], A['d'], P['s'], P['d']
def mos(name, d, g, s, b, kind, w, l=0.13e-6, ng=1):
    as_, ad, ps, pd = junc(w, ng)
    return (f"X{name} {d} {g} {s} {b} sg13_lv_{kind}mos w={w*1e6:.4g}u l={l*1e6:.4g}u ng={ng} m=1 "
            f"as={as_*1e12:.4g}p ad={ad*1e12:.4g}p ps={ps*1e6:.4g}u pd={pd*1e6:.4g}u")
