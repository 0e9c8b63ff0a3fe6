from . import mash

DATA_CHANNELS = 37
ADVERTISING = (37, 38, 39)
ALL_USED = tuple(range(DATA_CHANNELS))

# The access address of the standard's sample data for Channel Selection algorithm #2, so the
# first data channels of the hop sequence are the figures that sample gives.
HOP_ACCESS_ADDRESS = 0x8E89BED6


# CHANNEL SELECTION ALGORITHM #2 (Bluetooth Core Specification, Vol 6, Part B, Section 4.5.8.3)

def channel_identifier(access_address):
    if not 0 <= access_address < 1 << 32:
        raise ValueError(f"access address {access_address:#x} does not fit 32 bits")
    return (access_address >> 16) ^ (access_address & 0xFFFF)


def permute(value):
    """Bit order reversed within each byte of a 16-bit value."""
    result = 0
    for byte in (value >> 8 & 0xFF, value & 0xFF):
        result = result << 8 | int(f"{byte:08b}"[::-1], 2)
    return result


def multiply_add_modulo(value, identifier):
    return (17 * value + identifier) & 0xFFFF


def prn_e(counter, identifier):
    """The pseudo-random number of one event: three rounds of permute and multiply-add-modulo on
    the counter XOR the identifier, XOR the identifier again."""
    if not 0 <= counter < 1 << 16:
        raise ValueError(f"event counter {counter} does not fit 16 bits")
    value = counter ^ identifier
    for _ in range(3):
        value = multiply_add_modulo(permute(value), identifier)
    return value ^ identifier


def data_channel(counter, access_address, used=ALL_USED):
    """Data channel index of one connection event; an unused channel is remapped onto the used
    ones in ascending order."""
    used = sorted(set(used))
    if not used or used[0] < 0 or used[-1] >= DATA_CHANNELS:
        raise ValueError(f"used data channels {used} are not a subset of 0 to {DATA_CHANNELS - 1}")
    if len(used) < 2:
        raise ValueError("at least two data channels must be used")
    value = prn_e(counter, channel_identifier(access_address))
    unmapped = value % DATA_CHANNELS
    if unmapped in used:
        return unmapped
    return used[len(used) * value >> 16]


# CHANNEL INDEX TO RF CHANNEL

def rf_channel(index):
    """The project's channel number (RF channel k at 2402 + 2k MHz) of a BLE channel index.

    The advertising channels 37, 38 and 39 sit at 2402, 2426 and 2480 MHz, and the data channels
    fill the RF channels between them in order.
    """
    if index == 37:
        return 0
    if index == 38:
        return 12
    if index == 39:
        return 39
    if 0 <= index <= 10:
        return index + 1
    if 11 <= index <= 36:
        return index + 2
    raise ValueError(f"BLE channel index {index} is outside 0 to 39")


def frequency_mhz(index):
    return mash.channel_frequency_mhz(rf_channel(index))


# HOP SEQUENCE

def hop_sequence(access_address=HOP_ACCESS_ADDRESS, used=ALL_USED):
    """Every RF channel once, in the order a connection reaches it.

    A link advertises on 37, 38 and 39 in that order, then connects with channel selection
    algorithm #2 from event counter 0. The data channels are listed in the order of their first
    appearance, so each of the 40 channels is a hop target exactly once and the steps between
    them are the ones a link makes.
    """
    order = list(ADVERTISING)
    used = sorted(set(used))
    for counter in range(1 << 16):
        index = data_channel(counter, access_address, used)
        if index not in order:
            order.append(index)
        if len(order) == len(ADVERTISING) + len(used):
            return [rf_channel(index) for index in order]
    raise ValueError(f"access address {access_address:#x} leaves data channels unreached")
