/* ermdutysynth register map */

#ifndef ERMDUTYSYNTH_REGS_H
#define ERMDUTYSYNTH_REGS_H

/* Addresses */
#define ESY_REG_CTRL     0x0u
#define ESY_REG_DIVIDE   0x1u
#define ESY_REG_DUTY     0x2u
#define ESY_REG_STATUS   0x3u
#define ESY_REG_BAND     0x4u
#define ESY_REG_PUMP     0x5u
#define ESY_REG_KVCO_LO  0x6u
#define ESY_REG_KVCO_HI  0x7u

/* CTRL bits */
#define ESY_CTRL_ENABLE      0x01u
#define ESY_CTRL_CALIBRATE   0x02u
#define ESY_CTRL_DCC_ENABLE  0x04u
#define ESY_CTRL_MANUAL      0x08u
#define ESY_CTRL_QUAD_ENABLE 0x10u

/* STATUS bits (write 1 to clear the sticky ones) */
#define ESY_STATUS_LOCKED     0x01u
#define ESY_STATUS_LOCK_LOST  0x02u
#define ESY_STATUS_CAL_DONE   0x04u
#define ESY_STATUS_CAL_ERROR  0x08u
#define ESY_STATUS_BUSY       0x10u
#define ESY_STATUS_BAD_WRITE  0x20u
#define ESY_STATUS_QUAD_READY 0x40u
#define ESY_STATUS_STICKY     (ESY_STATUS_LOCK_LOST | ESY_STATUS_BAD_WRITE)

/* DIVIDE field */
#define ESY_DIVIDE_MASK   0x1Fu
#define ESY_DIVIDE_RESET  24
#define ESY_N_MIN         12
#define ESY_N_MAX         24

/* DUTY field, two's complement in 8 bits */
#define ESY_DUTY_MIN  (-15)
#define ESY_DUTY_MAX  15

/* BAND and PUMP fields */
#define ESY_BAND_MASK  0x0Fu
#define ESY_PUMP_MASK  0x0Fu
#define ESY_PUMP_MIN   1
#define ESY_PUMP_MAX   15

#endif
