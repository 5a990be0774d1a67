// ermdutysynth bring-up

#include "ermdutysynth_bringup.h"

namespace {

class Device {
public:
    explicit Device(const esy_bus &bus) : bus_(bus) {}

    uint8_t read(uint8_t addr) const { return bus_.read(bus_.ctx, addr); }
    void write(uint8_t addr, uint8_t data) const { bus_.write(bus_.ctx, addr, data); }
    void wait(uint32_t cycles) const { bus_.wait(bus_.ctx, cycles); }

    // Wait before every read, because a STATUS read on the cycle after the
    // CTRL or DIVIDE write could still show the previous calibration's result.
    uint8_t poll_status() const
    {
        wait(ESY_POLL_CYCLES);
        return read(ESY_REG_STATUS);
    }

private:
    const esy_bus &bus_;
};

bool usable(const esy_bus *bus)
{
    return bus != nullptr && bus->read != nullptr && bus->write != nullptr &&
           bus->wait != nullptr;
}

bool valid_n(int n) { return n >= ESY_N_MIN && n <= ESY_N_MAX; }

bool valid_duty(int code) { return code >= ESY_DUTY_MIN && code <= ESY_DUTY_MAX; }

int wait_calibration(const Device &device, int max_polls)
{
    for (int poll = 0; poll < max_polls; ++poll) {
        const uint8_t status = device.poll_status();

        // ignore result bits while busy
        if (status & ESY_STATUS_BUSY)
            continue;
        if (status & ESY_STATUS_CAL_ERROR)
            return ESY_ERR_CAL;
        if (status & ESY_STATUS_CAL_DONE)
            return ESY_OK;
    }
    return ESY_ERR_CAL_TIMEOUT;
}

int wait_lock(const Device &device, int max_polls)
{
    for (int poll = 0; poll < max_polls; ++poll) {
        if (device.poll_status() & ESY_STATUS_LOCKED)
            return ESY_OK;
    }
    return ESY_ERR_LOCK_TIMEOUT;
}

int calibrate_and_lock(const Device &device, int max_polls)
{
    const int calibration = wait_calibration(device, max_polls);
    if (calibration != ESY_OK)
        return calibration;
    return wait_lock(device, max_polls);
}

int wait_quadrature(const Device &device, int max_polls)
{
    for (int poll = 0; poll < max_polls; ++poll) {
        const uint8_t status = device.poll_status();
        if (status & ESY_STATUS_QUAD_READY)
            return ESY_OK;
        if (!(status & ESY_STATUS_LOCKED))
            return ESY_ERR_NOT_LOCKED;
    }
    return ESY_ERR_QUAD_TIMEOUT;
}

// Rewrite CTRL with calibrate dropped, because it reads 1 while a calibration
// runs and writing it back would start another one.
void update_ctrl(const Device &device, unsigned set, unsigned clear)
{
    const unsigned kept = ESY_CTRL_ENABLE | ESY_CTRL_DCC_ENABLE | ESY_CTRL_MANUAL |
                          ESY_CTRL_QUAD_ENABLE;
    const unsigned ctrl = device.read(ESY_REG_CTRL) & kept;
    device.write(ESY_REG_CTRL, static_cast<uint8_t>((ctrl | set) & ~clear));
}

}  // namespace

extern "C" {

int esy_select_n(const esy_bus *bus, int n) noexcept
{
    if (!usable(bus))
        return ESY_ERR_BAD_ARGUMENT;
    if (!valid_n(n))
        return ESY_ERR_BAD_N;

    Device(*bus).write(ESY_REG_DIVIDE, static_cast<uint8_t>(n));
    return ESY_OK;
}

int esy_start(const esy_bus *bus, int n, int max_polls) noexcept
{
    if (!usable(bus) || max_polls < 1)
        return ESY_ERR_BAD_ARGUMENT;
    if (!valid_n(n))
        return ESY_ERR_BAD_N;
    const Device device(*bus);

    // select N, then enable and calibrate
    device.write(ESY_REG_DIVIDE, static_cast<uint8_t>(n));
    device.write(ESY_REG_CTRL, ESY_CTRL_ENABLE | ESY_CTRL_CALIBRATE);

    return calibrate_and_lock(device, max_polls);
}

int esy_wait_lock(const esy_bus *bus, int max_polls) noexcept
{
    if (!usable(bus) || max_polls < 1)
        return ESY_ERR_BAD_ARGUMENT;
    return wait_lock(Device(*bus), max_polls);
}

int esy_enable_correction(const esy_bus *bus) noexcept
{
    if (!usable(bus))
        return ESY_ERR_BAD_ARGUMENT;
    update_ctrl(Device(*bus), ESY_CTRL_DCC_ENABLE, 0);
    return ESY_OK;
}

int esy_set_duty(const esy_bus *bus, int code) noexcept
{
    if (!usable(bus))
        return ESY_ERR_BAD_ARGUMENT;
    if (!valid_duty(code))
        return ESY_ERR_BAD_DUTY;

    Device(*bus).write(ESY_REG_DUTY, static_cast<uint8_t>(code & 0xFF));
    return ESY_OK;
}

int esy_relock(const esy_bus *bus, int n, int max_polls) noexcept
{
    if (!usable(bus) || max_polls < 1)
        return ESY_ERR_BAD_ARGUMENT;
    if (!valid_n(n))
        return ESY_ERR_BAD_N;
    const Device device(*bus);

    // new N reruns calibration
    device.write(ESY_REG_DIVIDE, static_cast<uint8_t>(n));
    const int result = calibrate_and_lock(device, max_polls);
    if (result != ESY_OK)
        return result;

    // Clear lock_lost only once the new lock holds, because the logic can
    // set it while it recalibrates.
    device.write(ESY_REG_STATUS, ESY_STATUS_LOCK_LOST);

    // wait for the Q path again
    if (!(device.read(ESY_REG_CTRL) & ESY_CTRL_QUAD_ENABLE))
        return ESY_OK;
    return wait_quadrature(device, max_polls);
}

int esy_enable_quadrature(const esy_bus *bus, int max_polls) noexcept
{
    if (!usable(bus) || max_polls < 1)
        return ESY_ERR_BAD_ARGUMENT;
    const Device device(*bus);

    // refuse an open or unlocked loop
    const uint8_t status = device.read(ESY_REG_STATUS);
    if (status & ESY_STATUS_CAL_ERROR)
        return ESY_ERR_CAL;
    if (!(status & ESY_STATUS_LOCKED))
        return ESY_ERR_NOT_LOCKED;

    update_ctrl(device, ESY_CTRL_QUAD_ENABLE, 0);
    return wait_quadrature(device, max_polls);
}

int esy_disable_quadrature(const esy_bus *bus) noexcept
{
    if (!usable(bus))
        return ESY_ERR_BAD_ARGUMENT;
    update_ctrl(Device(*bus), 0, ESY_CTRL_QUAD_ENABLE);
    return ESY_OK;
}

const char *esy_error_text(int code) noexcept
{
    switch (code) {
    case ESY_OK:
        return "no error";
    case ESY_ERR_BAD_N:
        return "N must be 12 to 24";
    case ESY_ERR_BAD_DUTY:
        return "duty code must be -15 to +15";
    case ESY_ERR_CAL:
        return "calibration error: no band holds the requested N, or the gain count was not positive";
    case ESY_ERR_CAL_TIMEOUT:
        return "calibration did not finish within the poll limit";
    case ESY_ERR_LOCK_TIMEOUT:
        return "lock not reached within the poll limit";
    case ESY_ERR_BAD_ARGUMENT:
        return "null bus or callback, or a poll limit below 1";
    case ESY_ERR_QUAD_TIMEOUT:
        return "quadrature output not ready within the poll limit";
    case ESY_ERR_NOT_LOCKED:
        return "the loop is not locked";
    default:
        return "unknown error code";
    }
}

}  // extern "C"
