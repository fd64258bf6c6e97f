"""Trim search of the shared amplifier: the ngspice control loop and its Python twin."""

from dataclasses import dataclass

RESOLUTION_UA = 1e-6

# An option control line outranks the runner's .option line, so a looser one never reaches the search.
TOLERANCES = "reltol=1e-4 abstol=1e-12 vntol=1e-6"


@dataclass(frozen=True)
class Point:
    code_p: int
    code_n: int
    current_ua: float


@dataclass(frozen=True)
class Pick:
    code_p: int
    code_n: int
    current_ua: float
    ok: bool
    points: int


def word(code_p, code_n, bits):
    return code_p + (code_n << bits)


def pick(points, target_ua, bits):
    """Nearest visited point to the target, ties to the lower word.

    Distances are compared on a 1 pA grid, as the control loop does, so equal distances
    that ngspice prints with a few ulps of noise still tie.
    """
    if not points:
        raise ValueError("the trim search visited no operating point")
    best = None
    for point in points:
        key = (round(abs(point.current_ua - target_ua) / RESOLUTION_UA), word(point.code_p, point.code_n, bits))
        if best is None or key < best[0]:
            best = (key, point)
    chosen = best[1]
    below = any(point.current_ua <= target_ua for point in points)
    above = any(point.current_ua >= target_ua for point in points)
    return Pick(chosen.code_p, chosen.code_n, chosen.current_ua, below and above, len(points))


def bit_by_bit(measure, target_ua, bits, legs, points):
    """Keeps each bit, from the top, while the current stays at or below the target."""
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        code_p, code_n = legs(trial)
        points.append(Point(code_p, code_n, measure(code_p, code_n)))
        if points[-1].current_ua <= target_ua:
            code = trial
    return code


def search(measure, target_ua, bits):
    """Both legs together bit by bit, then the MN leg alone with the MP code held.

    The nearest visited point wins. Where every point lies above the target the lowest
    code has not been seen, so it is measured as one more point.
    """
    points = []
    joint = bit_by_bit(measure, target_ua, bits, lambda trial: (trial, trial), points)
    bit_by_bit(measure, target_ua, bits, lambda trial: (joint, trial), points)
    if all(point.current_ua > target_ua for point in points):
        points.append(Point(0, 0, measure(0, 0)))
    return pick(points, target_ua, bits)


def most_points(bits):
    return 2 * bits + 1


class Loop:
    """Renders the search as ngspice control lines.

    The deck names its TRIM sources VTP<k> and VTN<k> (low at 0 V, high at the
    supply), the source whose current is trimmed, every source that follows the
    corner's supply, a node that reads the supply and a node that reads `temper`.
    The corner's temperature and supply are read first and restored after the
    search, because trim is set once per die at the trim conditions and then held.
    The search's tolerances stay in force after it, so a bench sets its own for the
    analyses that follow.
    """

    def __init__(self, bits, target_ua, state_supply, supplies, trim_temp, trim_vdd,
                 supply_node="vdd", temp_node="tsense"):
        self.bits = bits
        self.target = f"{target_ua:g}"
        self.state = state_supply
        self.supplies = supplies
        self.trim_temp = f"{trim_temp:g}"
        self.trim_vdd = f"{trim_vdd:g}"
        self.supply_node = supply_node
        self.temp_node = temp_node

    def legs(self):
        return [f"tp{bit}" for bit in range(self.bits)] + [f"tn{bit}" for bit in range(self.bits)]

    def word(self):
        terms = [f"${name}*{1 << bit}" for bit, name in enumerate(self.legs()[:self.bits])]
        terms += [f"${name}*{1 << (bit + self.bits)}" for bit, name in enumerate(self.legs()[self.bits:])]
        return " + ".join(terms)

    def set_bit(self, name, level):
        return [f"alter v{name} dc={self.trim_vdd if level else 0}", f"set {name} = {level}"]

    def point(self):
        target = self.target
        lines = [
            "op",
            f"let trim_current = -i({self.state}) * 1e6",
            'set trim_current = "$&trim_current"',
            "let trim_points = $trim_points + 1",
            'set trim_points = "$&trim_points"',
            f"let trim_word = {self.word()}",
            'set trim_word = "$&trim_word"',
            f"let trim_error = floor(abs($trim_current - {target}) / {RESOLUTION_UA:g} + 0.5)",
            'set trim_error = "$&trim_error"',
            "let trim_better = ($trim_error lt $best_error) or (($trim_error eq $best_error) and ($trim_word lt $best_word))",
            "if $&trim_better",
            "  set best_error = $trim_error",
            "  set best_word = $trim_word",
            "  set best_current = $trim_current",
            *[f"  set best_{name} = ${name}" for name in self.legs()],
            "end",
            f"if $trim_current le {target}",
            "  set trim_below = 1",
            "end",
            f"if $trim_current ge {target}",
            "  set trim_above = 1",
            "end",
            "echo trim point $trim_word at $trim_current uA",
        ]
        return lines

    def step(self, names, bit):
        lines = [f"* {' and '.join(names)} bit {bit}"]
        for name in names:
            lines += self.set_bit(f"{name}{bit}", 1)
        lines += self.point()
        lines.append(f"if $trim_current gt {self.target}")
        for name in names:
            lines += ["  " + line for line in self.set_bit(f"{name}{bit}", 0)]
        lines.append("end")
        return lines

    def restore(self, level):
        return [f"alter {source} dc={level}" for source in self.supplies]

    def hold(self, temp, vdd):
        """Moves the bench to temp and vdd with the picked code on the TRIM sources."""
        out = [f"option temp={temp}", *self.restore(vdd)]
        for name in self.legs():
            out += [f"if $best_{name}", f"  alter v{name} dc={vdd}", "else", f"  alter v{name} dc=0", "end"]
        return out

    def lines(self):
        out = [
            "* corner conditions, restored after the search",
            "op",
            f"let corner_temp = v({self.temp_node})",
            'set corner_temp = "$&corner_temp"',
            f"let corner_vdd = v({self.supply_node})",
            'set corner_vdd = "$&corner_vdd"',
            "",
            f"* trim conditions, {self.trim_temp} C and {self.trim_vdd} V",
            f"option temp={self.trim_temp}",
            f"option {TOLERANCES}",
            *self.restore(self.trim_vdd),
            "set trim_points = 0",
            "set trim_below = 0",
            "set trim_above = 0",
            "set best_error = 1e30",
            "set best_word = 1e30",
            "set best_current = 0",
        ]
        for name in self.legs():
            out += [f"set {name} = 0", f"set best_{name} = 0", f"alter v{name} dc=0"]
        for bit in reversed(range(self.bits)):
            out += ["", *self.step(["tp", "tn"], bit)]
        out += ["", "* MN leg alone, MP code held"]
        for bit in range(self.bits):
            out += self.set_bit(f"tn{bit}", 0)
        for bit in reversed(range(self.bits)):
            out += ["", *self.step(["tn"], bit)]
        out += ["", "* lowest code, where every point lay above the target", "if $trim_below eq 0"]
        for name in self.legs():
            out += ["  " + line for line in self.set_bit(name, 0)]
        out += ["  " + line for line in self.point()]
        out += ["end", "", "* the pick, held at the corner", *self.hold("$corner_temp", "$corner_vdd")]
        code_p = " + ".join(f"$best_tp{bit}*{1 << bit}" for bit in range(self.bits))
        code_n = " + ".join(f"$best_tn{bit}*{1 << bit}" for bit in range(self.bits))
        out += [
            f"let code_p = {code_p}",
            f"let code_n = {code_n}",
            "let trim_ok = $trim_below and $trim_above",
            'echo "code = $best_word"',
            'echo "code_p = $&code_p"',
            'echo "code_n = $&code_n"',
            'echo "trim_ua = $best_current"',
            'echo "trim_ok = $&trim_ok"',
            'echo "trim_points = $trim_points"',
        ]
        return out

    def text(self):
        return "\n".join(self.lines()) + "\n"
