# ==============================================================================
# reconstruct.py: weighted reconstruction of Telcyc decisions
# ==============================================================================

DECISIONS = 12
RAW_BITS = 2 * DECISIONS
WORD_BITS = 16
FRACTION_BITS = 20
CODE_BITS = 10
CODE_MAX = (1 << CODE_BITS) - 1


class RecordError(ValueError):
    """A decision record that can't be reconstructed."""


# ------------------------------------------------------------------------------
# Decision words
# ------------------------------------------------------------------------------

def parse_raw(raw):
    """Split raw[23:0] into d1..d12; each pair is {hi, lo}, d1 in raw[23:22]."""
    if not isinstance(raw, int) or isinstance(raw, bool):
        raise RecordError(f"raw word must be an integer, got {raw!r}")
    if raw < 0 or raw >> RAW_BITS:
        raise RecordError(f"raw word {raw:#x} is wider than {RAW_BITS} bits")

    decisions = []
    for index in range(DECISIONS):
        pair = (raw >> (RAW_BITS - 2 - 2 * index)) & 0b11
        if pair == 0b11:
            raise RecordError(f"d{index + 1} has both hi and lo set in raw {raw:06x}")
        decisions.append({0b10: 1, 0b01: -1, 0b00: 0}[pair])
    return decisions


def pack_raw(decisions):
    check_decisions(decisions)
    raw = 0
    for decision in decisions:
        raw = (raw << 2) | {1: 0b10, -1: 0b01, 0: 0b00}[decision]
    return raw


def check_decisions(decisions):
    if len(decisions) != DECISIONS:
        raise RecordError(f"expected {DECISIONS} decisions, got {len(decisions)}")
    for index, decision in enumerate(decisions):
        if decision not in (-1, 0, 1):
            raise RecordError(f"d{index + 1} = {decision!r} is not -1, 0 or +1")


def parse_record(text):
    """Read a record of raw words, one hexadecimal word of six digits a line."""
    words = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        if len(line) != RAW_BITS // 4:
            raise RecordError(f"line {number}: '{line}' is not a {RAW_BITS // 4}-digit raw word")
        try:
            words.append(parse_raw(int(line, 16)))
        except ValueError as error:
            raise RecordError(f"line {number}: {error}") from None
    if not words:
        raise RecordError("record holds no raw words")
    return words


# ------------------------------------------------------------------------------
# Weights
# ------------------------------------------------------------------------------

def word_from_gain(gain):
    """Weight word w = 1/G in unsigned Q0.16, 0x8000 for G = 2."""
    if not 1.0 < gain < 4.0:
        raise ValueError(f"path gain {gain} is outside 1..4")
    word = round((1 << WORD_BITS) / gain)
    if not 0 < word < (1 << WORD_BITS):
        raise ValueError(f"path gain {gain} gives no 16-bit word")
    return word


def gain_from_word(word):
    check_word(word)
    return (1 << WORD_BITS) / word


def check_word(word):
    if not isinstance(word, int) or not 0 < word < (1 << WORD_BITS):
        raise ValueError(f"weight word {word!r} is not an unsigned 16-bit fraction")


def stage_weights(word_a, word_b):
    """P0..P11 in fixed point; r1, r3 .. r11 come from path B, r2 .. r10 from path A."""
    check_word(word_a)
    check_word(word_b)
    weights = [1 << FRACTION_BITS]
    for stage in range(1, DECISIONS):
        word = word_b if stage % 2 else word_a
        weights.append((weights[-1] * word) >> WORD_BITS)
    return weights


def reconstruct(decisions, word_a, word_b):
    """Code from d1..d12: D = sum dk (Pk-1 - Pk) + d12 P11 / 2, code = floor(512 (D + 1))."""
    check_decisions(decisions)
    weights = stage_weights(word_a, word_b)
    total = 0
    for stage in range(1, DECISIONS):
        total += decisions[stage - 1] * (weights[stage - 1] - weights[stage])
    total += decisions[-1] * (weights[-1] >> 1)

    code = ((total + (1 << FRACTION_BITS)) << (CODE_BITS - 1)) >> FRACTION_BITS
    return min(max(code, 0), CODE_MAX)


def reconstruct_raw(raw, word_a, word_b):
    return reconstruct(parse_raw(raw), word_a, word_b)


# ------------------------------------------------------------------------------
# Behavioural stage
# ------------------------------------------------------------------------------

def stage_decisions(vin, gain_a, gain_b, vref=0.6, threshold=None, offset=0.0):
    """Decisions of an ideal-comparator double-sampled stage; vin and vref differential."""
    threshold = vref / 4 if threshold is None else threshold
    residue = vin
    decisions = []
    for stage in range(1, DECISIONS + 1):
        level = residue + offset
        decision = 1 if level > threshold else -1 if level < -threshold else 0
        decisions.append(decision)
        gain = gain_b if stage % 2 else gain_a
        residue = gain * residue - decision * (gain - 1) * vref
    return decisions


def ideal_code(vin, vref=0.6):
    code = int((vin / vref + 1) * (1 << (CODE_BITS - 1)) // 1)
    return min(max(code, 0), CODE_MAX)
