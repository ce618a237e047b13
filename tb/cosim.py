"""Trim register on the models of both channels"""

import re
from pathlib import Path

from model.characterise import characterise, compile_model, signoff_bench, write_card
from trim.measure import fit_tone
from trim.model_device import ModelDevice
from trim.spice_device import MODEL_FIXTURE, RECORD_OPTIONS, SimulationError, nominal_codes, run_ngspice
from trim.wrdata import read_series

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tb" / "cosim_top.sv", ROOT / "rtl" / "trim_register.sv"]

TONE_HZ = 300e3
WRITTEN_GAIN = {"x": 40, "y": 12}
WRITTEN_OFFSET = {"x": 40, "y": -25}
WRITE_US = 150
STOP_US = 300
BEFORE_S = (60e-6, 140e-6)
AFTER_S = (200e-6, 300e-6)
GAIN_TOLERANCE = 0.01
OFFSET_TOLERANCE = 0.01
PIN_TOLERANCE = 0.05
CHANNELS = ("x", "y")

# code pins of each channel in the order of its port of cosim_top, least significant bit first
CODE_FIELDS = (("gc", 6), ("fc", 4), ("oc", 8))
CHANNEL_PINS = {channel: [f"{name}{bit}_{channel}" for name, width in CODE_FIELDS for bit in range(width)]
                for channel in CHANNELS}
CODE_PINS = [pin for channel in CHANNELS for pin in CHANNEL_PINS[channel]]

# the channel fixture's nodes that a channel subcircuit takes from outside, the code pins and enable last
FIXTURE_PORTS = ["vdd", "iref", "ip", "outp", "outn", *(f"fc{bit}" for bit in range(4)),
                 *(f"gc{bit}" for bit in range(6)), *(f"oc{bit}" for bit in range(8)), "en"]
INCLUDE = re.compile(r'^\.inc(?:lude)?\s+"?([^"\s]+)"?\s*$', re.I)


def channel_subcircuit(fixture=MODEL_FIXTURE):
    """The channel fixture as the subcircuit 'channel' on FIXTURE_PORTS, and the files it includes.

    Each channel of the deck is one instance of the same fixture that the static gains are
    computed through, so the two cannot drift apart. The fixture's includes move to the top level,
    so that both channels share one reference current, as on the chip.
    """
    fixture = Path(fixture)
    includes, body = [], []
    for line in fixture.read_text().splitlines():
        found = INCLUDE.match(line.strip())
        if found:
            includes.append((fixture.parent / found[1]).resolve())
        elif line.strip().lower().startswith((".subckt", ".ends", ".end", ".inc", ".lib")):
            raise SimulationError(f"{fixture}: the channel fixture cannot be wrapped, it holds {line.strip()!r}")
        else:
            body.append(line)
    text = "\n".join([f".subckt channel {' '.join(FIXTURE_PORTS)}", *body, ".ends channel"])
    return includes, text


def sign_magnitude(code):
    """The offset code as its eight pins take it, bit 7 the sign and bits 6 to 0 the magnitude."""
    if isinstance(code, bool) or int(code) != code or abs(code) > 127:
        raise ValueError(f"offset code {code!r} is outside -127 to 127")
    return (128 if code < 0 else 0) | abs(int(code))


def channel_nodes(channel):
    """The deck's nodes on FIXTURE_PORTS of one channel's instance."""
    shared = {"vdd": "vdd", "iref": "iref"}
    return [shared.get(port, f"{port}_{channel}") for port in FIXTURE_PORTS]


def deck(card, osdi, register, vdd):
    drives = "\n".join(f"r{pin} {pin}_out {pin} 1k" for pin in CODE_PINS)
    # d_cosim joins the module's output ports in order, each most significant bit first
    vector = [pin for channel in CHANNELS for pin in reversed(CHANNEL_PINS[channel])]
    digital = " ".join(f"{pin}_d" for pin in vector)
    analog = " ".join(f"{pin}_out" for pin in vector)
    includes, subcircuit = channel_subcircuit()
    included = "\n".join(f'.include "{path}"' for path in includes)
    channels = "\n".join(f"iprim_{channel} 0 ip_{channel} dc 0 sin(0 1 {TONE_HZ:g})\n"
                         f"ren_{channel} vdd en_{channel} 1k\n"
                         f"xchannel_{channel} {' '.join(channel_nodes(channel))} channel" for channel in CHANNELS)
    outputs = " ".join(f"v(outp_{channel})-v(outn_{channel})" for channel in CHANNELS)
    options = "\n".join(RECORD_OPTIONS)
    return f"""* Trim register on the models of both channels
.include "{card}"
{included}
.param vdd={vdd:g} spread=1
vdd vdd 0 {{vdd}}

* one model instance for each channel, each in the channel fixture on its own primary current and enabled
{subcircuit}
{channels}

* bus clock, 50 MHz
* The clock runs only in bursts around reset and the writes, because every edge forces an
* analog time point, and the register's outputs do not move between bus transfers.
vburst_reset clock burst pulse(0 {{vdd}} 0 1n 1n 9n 20n 16)
vburst_write burst 0 pulse(0 {{vdd}} {WRITE_US - 0.1:g}u 1n 1n 9n 20n 32)
aclock [clock] [clock_d] clock_bridge
.model clock_bridge adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}})

* register, its outputs on the code pins of both channels through 1 kOhm each
aregister [clock_d] [{digital}] register
.model register d_cosim simulation="ivlng" sim_args=["{register}"]
acodes [{digital}] [{analog}] code_bridge
.model code_bridge dac_bridge(out_low=0 out_high={{vdd}} t_rise=1n t_fall=1n)
{drives}

.control
pre_osdi {osdi}
{options}
tran 10n {STOP_US}u 0 30n
wrdata cosim.txt {outputs} {' '.join(f'v({pin})' for pin in CODE_PINS)}
.endc
.end
"""


def register_options():
    """Icarus options that set the codes and the time of cosim_top's writes."""
    values = {"WRITE_US": WRITE_US, "WRITTEN_GAIN": WRITTEN_GAIN["x"], "WRITTEN_GAIN_Y": WRITTEN_GAIN["y"],
              "WRITTEN_OFFSET": sign_magnitude(WRITTEN_OFFSET["x"]),
              "WRITTEN_OFFSET_Y": sign_magnitude(WRITTEN_OFFSET["y"])}
    return [f"-Pcosim_top.{name}={value}" for name, value in values.items()]


def tone(time, value, window):
    inside = (time >= window[0]) & (time <= window[1])
    return fit_tone(time[inside], value[inside], TONE_HZ)


def amplitude(time, value, window):
    return tone(time, value, window).amplitude


def mean(time, value, window):
    """The output's DC in the window, fitted beside the tone."""
    return tone(time, value, window).offset


def within(name, measured, expected, tolerance):
    """One check: measured within tolerance (relative) of expected."""
    error = measured / expected - 1
    passed = abs(error) <= tolerance
    print(f"logic: cosim {name}: {measured:.5g} against {expected:.5g} ({error:+.2%}){'' if passed else ', failed'}",
          flush=True)
    return passed


def pin_levels(pins, codes, vdd):
    """One check for each code pin: its last level within PIN_TOLERANCE of its bit of codes.

    pins maps each name of CODE_PINS to its levels against time, and codes maps each channel to
    its final (gain, corner, offset), the offset signed.
    """
    fields = [name for name, _ in CODE_FIELDS]
    passed = []
    for pin in CODE_PINS:
        name, channel = pin.split("_")
        field = fields.index(name[:2])
        code = codes[channel][field]
        if name.startswith("oc"):
            code = sign_magnitude(code)
        bit = code >> int(name[2:]) & 1
        level = pins[pin][-1]
        passed.append(abs(level - bit * vdd) <= PIN_TOLERANCE)
        if not passed[-1]:
            print(f"logic: cosim pin {pin} ends at {level:.3f} V, bit {bit} expected", flush=True)
    return passed


def channel_cosim(folder, compile_register):
    """Checks and failures of the register driving both models' code pins with a 300 kHz tone running.

    The expected gains come from static runs of the model at each channel's codes, and the expected
    move of each output's DC from the model's characterised offset step times the written code.
    """
    folder = Path(folder) / "cosim"
    folder.mkdir(parents=True, exist_ok=True)
    bench = signoff_bench()
    vdd = bench.vdd
    gain, corner = nominal_codes()

    # build the model and the register
    print("logic: cosim, characterising the model", flush=True)
    osdi = compile_model(folder)
    params = characterise(bench.conditions(), folder / "blocks", (gain, corner))
    offset_step = params["offset_step"]
    card = write_card(params, folder / "model.spice", "Ortblend model for the register co-simulation")
    register = compile_register(folder, "cosim_top", SOURCES, register_options())

    # run the register and both channels together
    print(f"logic: cosim, writing gain codes {WRITTEN_GAIN['x']} (x) and {WRITTEN_GAIN['y']} (y) and offset codes "
          f"{WRITTEN_OFFSET['x']:+d} (x) and {WRITTEN_OFFSET['y']:+d} (y) at {WRITE_US} us", flush=True)
    run_ngspice(deck(card, osdi, register, vdd), folder, "cosim")
    time, *series = read_series(folder / "cosim.txt", len(CHANNELS) + len(CODE_PINS))
    outputs = dict(zip(CHANNELS, series))
    pins = dict(zip(CODE_PINS, series[len(CHANNELS):]))

    # expected gains from the model's own law at static codes, the same for both channels at reset
    static = ModelDevice(card, osdi, folder / "static", vdd=vdd, codes=(gain, corner))
    before = abs(static.gain_at(TONE_HZ))
    passed = []
    for channel in CHANNELS:
        static.set_codes(WRITTEN_GAIN[channel], corner)
        after = abs(static.gain_at(TONE_HZ))
        measured = amplitude(time, outputs[channel], BEFORE_S), amplitude(time, outputs[channel], AFTER_S)
        passed += [
            within(f"channel {channel} 300 kHz gain at reset (gc {gain})", measured[0], before, GAIN_TOLERANCE),
            within(f"channel {channel} 300 kHz gain after the write (gc {WRITTEN_GAIN[channel]})", measured[1],
                   after, GAIN_TOLERANCE),
        ]
        print(f"logic: cosim channel {channel}, gain ratio {after / before:.4f} by the law, "
              f"{measured[1] / measured[0]:.4f} in the run", flush=True)

        # compare the move of the output's DC with the offset law
        shift = mean(time, outputs[channel], AFTER_S) - mean(time, outputs[channel], BEFORE_S)
        passed.append(within(f"channel {channel} output DC move after the write (oc {WRITTEN_OFFSET[channel]:+d})",
                             shift, WRITTEN_OFFSET[channel] * offset_step, OFFSET_TOLERANCE))

    written = {channel: (WRITTEN_GAIN[channel], corner, WRITTEN_OFFSET[channel]) for channel in CHANNELS}
    passed += pin_levels(pins, written, vdd)
    return len(passed), passed.count(False)
