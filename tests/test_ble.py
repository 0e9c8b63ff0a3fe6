import pytest

from benches.pllbench import ble, mash

SAMPLE_ADDRESS = 0x8E89BED6


# SAMPLE DATA (Bluetooth Core Specification, Vol 6, Part C, sample data for Channel Selection
# algorithm #2)

def test_channel_identifier_of_the_sample():
    assert ble.channel_identifier(SAMPLE_ADDRESS) == 0x305F


@pytest.mark.parametrize("counter, prn_e, channel", [
    (0, 56857, 25),
    (1, 1685, 20),
    (2, 38301, 6),
    (3, 27475, 21),
])
def test_all_channels_used(counter, prn_e, channel):
    assert ble.prn_e(counter, 0x305F) == prn_e
    assert ble.data_channel(counter, SAMPLE_ADDRESS) == channel


@pytest.mark.parametrize("counter, channel", [(6, 23), (7, 9), (8, 34)])
def test_nine_channels_used_remaps(counter, channel):
    used = (9, 10, 21, 22, 23, 33, 34, 35, 36)
    assert ble.data_channel(counter, SAMPLE_ADDRESS, used) == channel


def test_permute_reverses_each_byte():
    assert ble.permute(0x0180) == 0x8001
    assert ble.permute(0x1200) == 0x4800


@pytest.mark.parametrize("call", [
    lambda: ble.prn_e(1 << 16, 0x305F),
    lambda: ble.channel_identifier(1 << 32),
    lambda: ble.data_channel(0, SAMPLE_ADDRESS, (5, 37)),
    lambda: ble.data_channel(0, SAMPLE_ADDRESS, (5,)),
    lambda: ble.rf_channel(40),
    lambda: ble.rf_channel(-1),
])
def test_out_of_range_fails(call):
    with pytest.raises(ValueError):
        call()


# CHANNEL INDEX TO RF CHANNEL

@pytest.mark.parametrize("index, mhz", [(37, 2402), (0, 2404), (10, 2424), (38, 2426), (11, 2428),
                                        (36, 2478), (39, 2480)])
def test_index_frequencies(index, mhz):
    assert ble.frequency_mhz(index) == mhz


def test_index_mapping_is_one_to_one():
    rf = [ble.rf_channel(index) for index in range(40)]
    assert sorted(rf) == list(range(mash.CHANNELS))
    data = [ble.frequency_mhz(index) for index in range(37)]
    assert data == sorted(data)


# HOP SEQUENCE

def test_sequence_covers_every_channel_once():
    sequence = ble.hop_sequence()
    assert len(sequence) == 40 and sorted(sequence) == list(range(40))


def test_sequence_starts_with_advertising_then_the_sample():
    sequence = ble.hop_sequence(SAMPLE_ADDRESS)
    assert sequence[:3] == [0, 12, 39]
    assert sequence[3:7] == [ble.rf_channel(index) for index in (25, 20, 6, 21)]


def test_another_access_address_gives_another_sequence():
    other = ble.hop_sequence(0x12345678)
    assert sorted(other) == list(range(40))
    assert other[3:] != ble.hop_sequence(SAMPLE_ADDRESS)[3:]


def test_only_the_channel_identifier_counts():
    # 0x7176 XOR 0x4129 is the sample's 0x305F
    assert ble.hop_sequence(0x71764129) == ble.hop_sequence(SAMPLE_ADDRESS)
