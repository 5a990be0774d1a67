/* ermdutysynth bring-up */

#ifndef ERMDUTYSYNTH_BRINGUP_H
#define ERMDUTYSYNTH_BRINGUP_H

#include <stdint.h>

#include "ermdutysynth_regs.h"

#ifdef __cplusplus
#define ESY_NOEXCEPT noexcept
extern "C" {
#else
#define ESY_NOEXCEPT
#endif

/* Return codes */
#define ESY_OK                 0
#define ESY_ERR_BAD_N          (-1)
#define ESY_ERR_BAD_DUTY       (-2)
#define ESY_ERR_CAL            (-3)
#define ESY_ERR_CAL_TIMEOUT    (-4)
#define ESY_ERR_LOCK_TIMEOUT   (-5)
#define ESY_ERR_BAD_ARGUMENT   (-6)
#define ESY_ERR_QUAD_TIMEOUT   (-7)
#define ESY_ERR_NOT_LOCKED     (-8)

/* Reference cycles waited before each STATUS read (one count window) */
#define ESY_POLL_CYCLES  32u

typedef struct esy_bus {
    uint8_t (*read)(void *ctx, uint8_t addr);
    void (*write)(void *ctx, uint8_t addr, uint8_t data);
    void (*wait)(void *ctx, uint32_t ref_cycles);
    void *ctx;
} esy_bus;

/* Write DIVIDE alone. A new N while enabled reruns calibration, which
   esy_relock waits for. */
int esy_select_n(const esy_bus *bus, int n) ESY_NOEXCEPT;

/* Start from reset or with CTRL.enable low, calibrate at N and wait for lock.
   max_polls bounds the calibration and the lock wait separately. Use
   esy_relock to change N once the logic is enabled. */
int esy_start(const esy_bus *bus, int n, int max_polls) ESY_NOEXCEPT;

int esy_wait_lock(const esy_bus *bus, int max_polls) ESY_NOEXCEPT;
int esy_enable_correction(const esy_bus *bus) ESY_NOEXCEPT;
int esy_set_duty(const esy_bus *bus, int code) ESY_NOEXCEPT;

/* Write a new N while enabled, wait for the rerun calibration and for lock,
   then clear STATUS.lock_lost. With CTRL.quad_enable set it then waits for
   STATUS.quad_ready as well. */
int esy_relock(const esy_bus *bus, int n, int max_polls) ESY_NOEXCEPT;

/* Set CTRL.quad_enable on a locked loop and wait for STATUS.quad_ready.
   Nothing is written after a calibration error or without lock. */
int esy_enable_quadrature(const esy_bus *bus, int max_polls) ESY_NOEXCEPT;
int esy_disable_quadrature(const esy_bus *bus) ESY_NOEXCEPT;

const char *esy_error_text(int code) ESY_NOEXCEPT;

#ifdef __cplusplus
}
#endif

#endif
