#!/usr/bin/env python3
"""Generates cells/hipq_bias.sch: beta-multiplier bias with start-up, enable,
two 10 uA references and the current-good flag ok.

    hipq_bias.py [OUTDIR]
"""
import xsch

PORTS = [("iopin", "vdda"), ("iopin", "vss"), ("ipin", "en"), ("opin", "ib_cp"), ("opin", "ib_cmfb"), ("opin", "ok")]


def build():
    s = xsch.Sch(__file__, note_at=(0, -360), typed=False)
    s.text(0, -300, "hipq_bias: beta-multiplier bias, start-up, enable, current-good flag (ok)", 0.4)
    s.ports(PORTS, -400, 0, dy=40)

    s.section("core: M1 (1 unit) and M2 (4 units) over R, pfet mirror M3/M4 forces equal currents")
    s.dev("nfet_01v8", "M1", "ng ng vss vss", "core unit, W/L = 1: Vov about 0.3 V at 10 uA; L = 2 for matching and output resistance", W=2, L=2)
    s.dev("nfet_01v8", "M2", "pg ng s vss", "K = 4 units: I = (1 - 1/sqrt K)^2 x 2 / (beta R^2) = 10 uA", W=2, L=2, m=4)
    s.dev("res_high_po_0p69", "R1", "s vss vss", "about 12 kOhm of high_po (325 ohm/sq): its small tempco keeps I within 5 % over the corners", L=25)
    s.dev("pfet_01v8", "M3", "ng pg vdda vdda", "mirror unit, W/L = 8 (4 x 2/1): |Vth| is near 1 V, so a wide device keeps Vsg near 1.15 V for headroom at 1.71 V", W=2, L=1, m=4)
    s.dev("pfet_01v8", "M4", "pg pg vdda vdda", "mirror diode on the resistor branch (the stable orientation)", W=2, L=1, m=4)
    s.dev("pfet_01v8", "M5", "ib_cp pg vdda vdda", "1:1 copy: 10 uA into the pump's diode-connected nfet", W=2, L=1, m=4)
    s.dev("pfet_01v8", "M6", "ib_cmfb pg vdda vdda", "1:1 copy: 10 uA into the CMFB amplifier's diode-connected nfet", W=2, L=1, m=4)

    s.section("start-up and enable: st is high while ng is low and pulls pg down; en low parks pg at vdda and ng, st at vss")
    s.dev("pfet_01v8", "MS1", "st enb vdda vdda", "weak pull-up of the start-up sense (under 1 uA), on only with en high", W=0.42, L=8)
    s.dev("nfet_01v8", "MS2", "st ng vss vss", "senses ng: once the core runs it holds st near 0, so MS3 is off", W=1, L=0.5)
    s.dev("nfet_01v8", "MS3", "pg st vss vss", "kick: pulls pg down while the core is off; weak (L = 8) so the first current overshoots by less than 50 %", W=0.42, L=8)
    s.dev("pfet_01v8", "ME1", "pg en vdda vdda", "en low: pg to vdda, every pfet of the cell off", W=0.42, L=0.15)
    s.dev("nfet_01v8", "ME2", "ng enb vss vss", "en low: ng to vss", W=0.42, L=0.15)
    s.dev("nfet_01v8", "ME3", "st enb vss vss", "en low: start-up sense held low", W=0.42, L=0.15)
    s.dev("pfet_01v8", "ME4", "cmp en vdda vdda", "en low: comparator node parked high (not ok)", W=0.42, L=0.15)
    s.dev("pfet_01v8", "MI1P", "enb en vdda vdda", "en inverter", W=1, L=0.15)
    s.dev("nfet_01v8", "MI1N", "enb en vss vss", "en inverter", W=0.42, L=0.15)

    s.section("current-good: 1.25 I through a replica of M2 and R as a diode; M9, a copy of M1, sinks more than 1.25 I only once I > 0.8 of final")
    s.dev("pfet_01v8", "M7", "nr pg vdda vdda", "5 units: 1.25 I into the replica", W=2, L=1, m=5)
    s.dev("nfet_01v8", "M10", "nr nr sr vss", "replica of M2, diode-connected", W=2, L=2, m=4)
    s.dev("res_high_po_0p69", "R2", "sr vss vss", "replica of R1", L=25)
    s.dev("nfet_01v8", "M9", "cmp nr vss vss", "copy of M1 on the replica's gate: pulls cmp low once 1.25 I exceeds the core's fixed point", W=2, L=2)
    s.dev("pfet_01v8", "M8", "cmp pg vdda vdda", "5 units: 1.25 I against M9; during start-up nr lags, so cmp stays high (not ok)", W=2, L=1, m=5)
    s.dev("pfet_01v8", "M11", "okr pg vdda vdda", "1 unit: 2.5 uA raises okr only while the core carries current", W=2, L=1)
    s.dev("nfet_01v8", "M12", "okr cmp vss vss", "cmp high (current short of 80 %): okr low", W=1, L=0.15)
    s.dev("nfet_01v8", "M13", "okr enb vss vss", "en low: okr low", W=0.42, L=0.15)
    s.dev("nfet_01v8", "M14", "okr pg vss vss", "power-up keeper: pg follows vdda while the core is off, holding okr low; under 0.3 uA once running", W=0.42, L=8)
    s.dev("cap_mim_m3_1", "C1", "okr vss", "about 55 fF: with 2.5 uA, ok rises about 20 ns after the current is good, once the start-up overshoot has settled", W=5, L=5)
    s.dev("pfet_01v8_lvt", "MI3P", "okb okr vdda vdda", "lvt (|Vth| 0.4 V): conducts from a 0.5 V supply, before any 01v8 pfet, so ok stays low through a supply ramp", W=0.42, L=0.35)
    s.dev("nfet_01v8", "MI3N", "okb okr vss vss", "ok inverter", W=0.42, L=0.15)
    s.dev("pfet_01v8", "MI4P", "ok okb vdda vdda", "ok driver: 20 fF of wire and a logic input", W=1, L=0.15)
    s.dev("nfet_01v8", "MI4N", "ok okb vss vss", "ok driver", W=0.42, L=0.15)

    s.section("estimated wire capacitance: 20 fF on the output ports, 3 fF on inner nets")
    s.wirecaps(["ib_cp", "ib_cmfb", "ok"], "20f", "wire estimate: port between blocks")
    s.wirecaps(["enb", "ng", "pg", "s", "st", "nr", "sr", "cmp", "okr", "okb"], "3f", "wire estimate: inner net")
    return s


if __name__ == "__main__":
    xsch.run("hipq_bias", build)
