#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pfd_check.py    short development testbench of the PFD
# ----------------------------------------------------------------------------
"""Usage: pfd_check.py HEADER [WORKDIR]
       pfd_check.py --points [WORKDIR] [--jobs N]

HEADER is a deck fragment with models, .temp and .param vdd. The PFD runs
at 50 MHz with the reference through a kit clock buffer (about 0.2 ns edge)
and the feedback through a strong kit buffer, each into its real load.
--points runs the locked case alone at the nine corner and temperature points.
"""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kitcells  # noqa: E402
import points    # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PERIOD = 20e-9
FIRST_EDGE = 5e-9
MEASURED_EDGE = FIRST_EDGE + 2 * PERIOD
OFFSETS_PS = [-2000, -1000, -500, -200, -100, -50, 0, 50, 100, 200, 500, 1000, 2000]

DECK = """pfd check, fb offset {offset_ps} ps
.include {header}
.include {cells}
.include {pfd}
.options method=trap

vdd     vdd    0 {{vdd}}
vdrive  vdrive 0 {{vdd}}

* ----------------------------------------------------------------------------
* clocks and enable through kit drivers
* ----------------------------------------------------------------------------

vref_src ref_src 0 pulse(0 {{vdd}} {ref_delay} 50p 50p 9.95n 20n)
vfb_src  fb_src  0 pulse(0 {{vdd}} {fb_delay} 50p 50p 9.95n 20n)
ven_src  en_src  0 pwl(0 0 {en_time} 0 {en_end} {{vdd}})
xref_drv ref_src 0 0 vdrive vdrive ref sky130_fd_sc_hd__clkbuf_2
xfb_drv  fb_src  0 0 vdrive vdrive fb  sky130_fd_sc_hd__clkbuf_4
xen_drv  en_src  0 0 vdrive vdrive en  sky130_fd_sc_hd__buf_1

* reference pin wire, as in the pump bench
cw_ref ref 0 {ref_wire}f
cw_fb  fb  0 10f

* ----------------------------------------------------------------------------
* PFD with pump switch and synchroniser loads
* ----------------------------------------------------------------------------

x1 ref fb en up upb dn dnb ref_fast fb_fast vdd 0 pfd
cl_up      up       0 15f
cl_upb     upb      0 15f
cl_dn      dn       0 15f
cl_dnb     dnb      0 15f
cl_reffast ref_fast 0 13f
cl_fbfast  fb_fast  0 13f

.control
set num_threads=1
tran 2p {stop} 0 10p
meas tran ref_edge_ns trig v(ref) val={v10} rise=3 targ v(ref) val={v90} rise=3
meas tran fb_edge_ns  trig v(fb)  val={v10} rise=3 targ v(fb)  val={v90} rise=3
meas tran t_ref_ns trig v(ref) val={vhalf} rise=3 targ v(x1.ref_dck) val={vhalf} rise=3
meas tran t_fb_ns  trig v(fb)  val={vhalf} rise=3 targ v(x1.fb_dck)  val={vhalf} rise=3
meas tran up_width_ps trig v(up) val={vhalf} rise=1 td={window} targ v(up) val={vhalf} fall=1 td={window}
meas tran dn_width_ps trig v(dn) val={vhalf} rise=1 td={window} targ v(dn) val={vhalf} fall=1 td={window}
meas tran ref_pin_at when v(ref)={vhalf} rise=1 td={window}
meas tran fb_pin_at  when v(fb)={vhalf} rise=1 td={window}
meas tran up_rise_at  when v(up)={vhalf} rise=1 td={window}
meas tran upb_fall_at when v(upb)={vhalf} fall=1 td={window}
meas tran up_fall_at  when v(up)={vhalf} fall=1 td={window}
meas tran upb_rise_at when v(upb)={vhalf} rise=1 td={window}
meas tran dn_rise_at  when v(dn)={vhalf} rise=1 td={window}
meas tran dn_fall_at  when v(dn)={vhalf} fall=1 td={window}
meas tran dnb_fall_at when v(dnb)={vhalf} fall=1 td={window}
meas tran ref_q_fall when v(x1.ref_q)={vhalf} fall=1 td={window}
meas tran fb_q_fall  when v(x1.fb_q)={vhalf} fall=1 td={window}
meas tran ref_dck_at when v(x1.ref_dck)={vhalf} rise=1 td={window}
meas tran fb_dck_at  when v(x1.fb_dck)={vhalf} rise=1 td={window}
meas tran ref_fast_v find v(ref_fast) at={sample}
meas tran fb_fast_v  find v(fb_fast)  at={sample}
meas tran idle_up_max max v(up) from={idle_from} to={idle_to}
meas tran idle_dn_max max v(dn) from={idle_from} to={idle_to}
meas tran idle_upb_min min v(upb) from={idle_from} to={idle_to}
meas tran supply_ua avg i(vdd) from={window} to={window_end}
.endc
.end
"""


def supply(header):
    with open(header) as handle:
        match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.]+)", handle.read(), re.M)
    if not match:
        raise ValueError("no .param vdd in " + header)
    return float(match.group(1))


def run(header, folder, offset_ps, ref_wire=15, cells=None):
    offset = offset_ps * 1e-12
    vdd = supply(header)

    # The PFD is enabled after the first edge of the lagging input, so the
    # second edges pair for offsets up to nearly a period either way.
    enable = FIRST_EDGE + max(0.0, offset) + 2e-9
    values = dict(
        v10=0.1 * vdd, v90=0.9 * vdd, vhalf=0.5 * vdd,
        offset_ps=offset_ps, header=header, cells=cells or os.path.join(folder, "kitcells.spice"),
        pfd=os.path.join(ROOT, "ip", "pfd.spice"), ref_wire=ref_wire,
        ref_delay=FIRST_EDGE, fb_delay=FIRST_EDGE + offset,
        en_time=enable, en_end=enable + 50e-12,
        stop=MEASURED_EDGE + 1.5 * PERIOD,
        window=MEASURED_EDGE - 0.25 * PERIOD, window_end=MEASURED_EDGE + 0.75 * PERIOD,
        sample=MEASURED_EDGE + 0.7 * PERIOD,
        idle_from=max(enable + 0.5e-9, FIRST_EDGE + 0.5 * PERIOD - 2e-9),
        idle_to=FIRST_EDGE + PERIOD - 0.3e-9,
    )
    deck = os.path.join(folder, "pfd_%+d.sp" % offset_ps)
    with open(deck, "w") as handle:
        handle.write(DECK.format(**values))
    result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True)
    figures = {}
    for line in (result.stdout + result.stderr).splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
        if "failed" in line.lower() or "timestep too small" in line.lower():
            raise RuntimeError("measurement failed at %d ps: %s" % (offset_ps, line.strip()))
    if result.returncode != 0 or "supply_ua" not in figures:
        raise RuntimeError("ngspice failed at %d ps:\n%s" % (offset_ps, result.stderr[-2000:]))
    return figures


def overlap(figures):
    """Time with UP and DN both high, in seconds."""
    return (min(figures["up_fall_at"], figures["dn_fall_at"])
            - max(figures["up_rise_at"], figures["dn_rise_at"]))


def nine_points(folder, jobs):
    cells = kitcells.extract(["clkbuf_2", "clkbuf_4", "buf_1"], os.path.join(folder, "kitcells.spice"))

    def locked(point):
        process, temp = point
        header = points.write_header(process, temp, folder)
        place = os.path.join(folder, f"{process}_{temp}")
        os.makedirs(place, exist_ok=True)
        return run(header, place, 0, cells=cells)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(locked, points.POINTS))

    print("point        ref_edge_ps  t_ref_ns  t_fb_ns  up_ps  dn_ps  overlap_ps")
    for (process, temp), f in zip(points.POINTS, results):
        print("%-3s %4d C  %12.1f %9.3f %8.3f %6.1f %6.1f %11.1f" % (
            process, temp, f["ref_edge_ns"] * 1e12, f["t_ref_ns"] * 1e9, f["t_fb_ns"] * 1e9,
            f["up_width_ps"] * 1e12, f["dn_width_ps"] * 1e12, overlap(f) * 1e12))
    delays = [min(f["t_ref_ns"], f["t_fb_ns"]) for f in results]
    overlaps = [overlap(f) for f in results]
    print("flag_delay_ns = %.3f" % (min(delays) * 1e9))
    print("overlap_min_ps = %.1f" % (min(overlaps) * 1e12))
    print("overlap_ps = %.1f" % (max(overlaps) * 1e12))


def main():
    arguments = sys.argv[1:]
    if arguments and arguments[0] == "--points":
        jobs = 1
        if "--jobs" in arguments:
            jobs = int(arguments[arguments.index("--jobs") + 1])
            del arguments[arguments.index("--jobs"):arguments.index("--jobs") + 2]
        folder = os.path.abspath(arguments[1] if len(arguments) > 1 else "/tmp/pfd_check")
        os.makedirs(folder, exist_ok=True)
        nine_points(folder, jobs)
        return
    header = os.path.abspath(arguments[0])
    folder = os.path.abspath(arguments[1] if len(arguments) > 1 else "/tmp/pfd_check")
    os.makedirs(folder, exist_ok=True)
    kitcells.extract(["clkbuf_2", "clkbuf_4", "buf_1"], os.path.join(folder, "kitcells.spice"))
    offsets = [int(x) for x in os.environ.get("PFD_OFFSETS", "").split()] or OFFSETS_PS

    # Phase sweep
    print("offset_ps  pin_ps  up_ps   dn_ps   net_ps  error_ps  skew_up_ps skew_dn_ps ref_fast fb_fast")
    rows = {}
    for offset_ps in offsets:
        f = run(header, folder, offset_ps)
        rows[offset_ps] = f
        up = f["up_width_ps"] * 1e12
        dn = f["dn_width_ps"] * 1e12
        skew_up = (f["upb_fall_at"] - f["up_rise_at"]) * 1e12
        skew_dn = (f["dnb_fall_at"] - f["dn_rise_at"]) * 1e12
        pin = (f["fb_pin_at"] - f["ref_pin_at"]) * 1e12
        print("%9d %7.1f %7.1f %7.1f %8.1f %8.1f %10.1f %10.1f %8.2f %7.2f" % (
            offset_ps, pin, up, dn, up - dn, up - dn - pin, skew_up, skew_dn, f["ref_fast_v"], f["fb_fast_v"]))
    lock = rows.get(0, rows[offsets[0]])
    print("ref_edge_10_90_ps: %.1f" % (lock["ref_edge_ns"] * 1e12))
    print("fb_edge_10_90_ps: %.1f" % (lock["fb_edge_ns"] * 1e12))
    print("flag_delay_ref_ns: %.3f" % (lock["t_ref_ns"] * 1e9))
    print("flag_delay_fb_ns: %.3f" % (lock["t_fb_ns"] * 1e9))
    print("overlap_ps: %.1f" % (overlap(lock) * 1e12))
    print("reset_pulse_ps: %.1f" % (0.5 * (lock["up_width_ps"] + lock["dn_width_ps"]) * 1e12))
    print("idle_up_max_v: %.3f  idle_dn_max_v: %.3f  idle_upb_min_v: %.3f" % (
        lock["idle_up_max"], lock["idle_dn_max"], lock["idle_upb_min"]))
    print("supply_ua: %.1f" % (-lock["supply_ua"] * 1e6))

    # Flag threshold, either side of the measured delay
    if os.environ.get("PFD_FLAGS", "1") == "1":
        t_ref = lock["t_ref_ns"] * 1e12
        t_fb = lock["t_fb_ns"] * 1e12
        # UP stays high for the reset time after the feedback edge, so the
        # flag switches near T minus that time; the margin is printed.
        for label, offset_ps, side in (("ref_fast", int(t_ref - 800), "ref"),
                                       ("ref_fast", int(t_ref - 200), "ref"),
                                       ("fb_fast", -int(t_fb - 800), "fb"),
                                       ("fb_fast", -int(t_fb - 200), "fb")):
            f = run(header, folder, offset_ps)
            margin = (f[side + "_q_fall"] - f[side + "_dck_at"]) * 1e12
            print("%s at %d ps: %.2f V, flop output fall minus sampling edge %.0f ps" % (
                label, offset_ps, f[label + "_v"], margin))


if __name__ == "__main__":
    main()
