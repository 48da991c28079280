// ==============================================================================
// bringup.h                   Bring-up of the clock IP over its two-wire port
// ==============================================================================

#ifndef BRINGUP_H
#define BRINGUP_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

// ------------------------------------------------------------------------------
// Register map
// ------------------------------------------------------------------------------

#define BRINGUP_ADDRESS        0x52

#define BRINGUP_REG_CTRL       0x00
#define BRINGUP_REG_DIVP       0x01
#define BRINGUP_REG_DIVS       0x02
#define BRINGUP_REG_BAND       0x03
#define BRINGUP_REG_PUMP       0x04
#define BRINGUP_REG_STATUS     0x05
#define BRINGUP_REG_COUNT0     0x06
#define BRINGUP_REG_COUNT1     0x07
#define BRINGUP_REG_ID         0x0F

#define BRINGUP_CTRL_START     0x01
#define BRINGUP_CTRL_AUTO      0x02
#define BRINGUP_CTRL_FORCE     0x04
#define BRINGUP_CTRL_SOFT      0x08

#define BRINGUP_STATUS_LOCK    0x01
#define BRINGUP_STATUS_DONE    0x02
#define BRINGUP_STATUS_ERROR   0x04
#define BRINGUP_STATUS_LOST    0x08
#define BRINGUP_STATUS_BUSY    0x80

#define BRINGUP_IDENTIFIER     0xC1

// BAND at 4, its reset value, runs the binary search with no starting band.
#define BRINGUP_SEARCH_BAND    4

// ------------------------------------------------------------------------------
// Host
// ------------------------------------------------------------------------------

// Register access returns 0 when every byte was acknowledged. A transfer
// of several bytes uses the target's pointer increment.
typedef struct bringup_host {
    void *context;
    int  (*write)(void *context, uint8_t address, const uint8_t *data, unsigned count);
    int  (*read)(void *context, uint8_t address, uint8_t *data, unsigned count);
    void (*wait_us)(void *context, unsigned microseconds);
} bringup_host;

// ------------------------------------------------------------------------------
// Settings and results
// ------------------------------------------------------------------------------

typedef struct bringup_settings {
    unsigned p;
    unsigned s;
    unsigned start_band;
    unsigned auto_recalibrate;
    unsigned polls;
    unsigned poll_us;
    unsigned hold_us;
} bringup_settings;

// BRINGUP_OK is a programmed part, or a lock held after start.
typedef enum bringup_result {
    BRINGUP_OK = 0,
    BRINGUP_BAD_SETTING,
    BRINGUP_BUS_ERROR,
    BRINGUP_NO_DEVICE,
    BRINGUP_READBACK,
    BRINGUP_CALIBRATION_ERROR,
    BRINGUP_NO_LOCK,
    BRINGUP_LOCK_LOST
} bringup_result;

typedef struct bringup_report {
    bringup_result result;
    unsigned       polls;
    uint8_t        status;
    uint8_t        error_code;
    uint8_t        p;
    uint8_t        s;
    uint8_t        band;
    uint8_t        code;
    uint16_t       count;
} bringup_report;

// ------------------------------------------------------------------------------
// Sequence
// ------------------------------------------------------------------------------

void           bringup_defaults(bringup_settings *settings);
int            bringup_channel(bringup_settings *settings, unsigned n);
bringup_result bringup_program(const bringup_host *host, const bringup_settings *settings);
bringup_result bringup_start(const bringup_host *host, const bringup_settings *settings,
                             bringup_report *report);
bringup_result bringup_run(const bringup_host *host, const bringup_settings *settings,
                           bringup_report *report);
bringup_result bringup_read_back(const bringup_host *host, bringup_report *report);

const char    *bringup_result_name(bringup_result result);
const char    *bringup_error_name(unsigned code);
int            bringup_describe(const bringup_report *report, char *text, unsigned size);

#ifdef __cplusplus
}
#endif

#endif
