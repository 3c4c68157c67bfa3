"""The host's two-point trim of the code, and the error it leaves."""

TRIM_CELSIUS = (25.0, 105.0)
TRIM_SUPPLY = 3.3


class TrimError(Exception):
    pass


def trim_line(code_low, code_high, low=TRIM_CELSIUS[0], high=TRIM_CELSIUS[1]):
    """Slope and intercept of the straight line that maps a code to temperature through both trim points."""
    if code_high == code_low:
        raise TrimError(f"both trim points read code {code_low}")
    slope = (high - low) / (code_high - code_low)
    return slope, low - slope * code_low


def reading(code, line):
    slope, intercept = line
    return slope * code + intercept


def trim_errors(codes, trim_supply=TRIM_SUPPLY):
    """Error after trim at each (mode, supply, celsius) of codes, with each mode trimmed at trim_supply."""
    lines = {}
    for mode in sorted({key[0] for key in codes}):
        try:
            low, high = (codes[mode, trim_supply, celsius] for celsius in TRIM_CELSIUS)
        except KeyError as missing:
            raise TrimError(f"no code at the trim point {missing}") from None
        lines[mode] = trim_line(low, high)
    return {key: reading(code, lines[key[0]]) - key[2] for key, code in codes.items()}


def worst(errors):
    """The point of largest error magnitude and its signed error."""
    if not errors:
        raise TrimError("no errors to judge")
    key = max(errors, key=lambda point: abs(errors[point]))
    return key, errors[key]


def point_name(mode, supply, celsius):
    sign = "m" if celsius < 0 else "p"
    return f"{mode}_v{supply:.2f}".replace(".", "p") + f"_t{sign}{abs(round(celsius))}"


def supply_term(errors, trim_supply=TRIM_SUPPLY):
    """Largest move of the error after trim from the trim supply to any other supply, same mode and temperature."""
    moves = [abs(error - errors[mode, trim_supply, celsius])
             for (mode, supply, celsius), error in errors.items() if supply != trim_supply]
    if not moves:
        raise TrimError("no reading away from the trim supply")
    return max(moves)
