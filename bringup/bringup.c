// ==============================================================================
// bringup.c                   Programming, calibration and lock of the clock IP
// ==============================================================================

#include "bringup.h"

#include <stdio.h>
#include <string.h>

// ------------------------------------------------------------------------------
// Settings
// ------------------------------------------------------------------------------

void bringup_defaults(bringup_settings *settings)
{
    settings->p                = 8;
    settings->s                = 0;
    settings->start_band       = BRINGUP_SEARCH_BAND;
    settings->auto_recalibrate = 0;
    settings->polls            = 10;
    settings->poll_us          = 10;
    settings->hold_us          = 10;
}

int bringup_channel(bringup_settings *settings, unsigned n)
{
    if (n < 8 || n > 16)
        return -1;
    settings->p = n / 2;
    settings->s = n % 2;
    return 0;
}

static int legal(const bringup_settings *settings)
{
    return settings->p >= 4 && settings->p <= 8
        && settings->s < settings->p
        && 2 * settings->p + settings->s <= 16
        && settings->start_band <= 7;
}

// ------------------------------------------------------------------------------
// Programming
// ------------------------------------------------------------------------------

// P, S and the starting band go in one write, so the pointer runs from DIVP
// to BAND. The target holds them in shadow registers until the next start.
bringup_result bringup_program(const bringup_host *host, const bringup_settings *settings)
{
    uint8_t identifier = 0;
    uint8_t values[3];

    if (!legal(settings))
        return BRINGUP_BAD_SETTING;

    if (host->read(host->context, BRINGUP_REG_ID, &identifier, 1) != 0)
        return BRINGUP_BUS_ERROR;
    if (identifier != BRINGUP_IDENTIFIER)
        return BRINGUP_NO_DEVICE;

    values[0] = (uint8_t)settings->p;
    values[1] = (uint8_t)settings->s;
    values[2] = (uint8_t)settings->start_band;
    if (host->write(host->context, BRINGUP_REG_DIVP, values, 3) != 0)
        return BRINGUP_BUS_ERROR;
    return BRINGUP_OK;
}

bringup_result bringup_read_back(const bringup_host *host, bringup_report *report)
{
    uint8_t values[7];

    if (host->read(host->context, BRINGUP_REG_DIVP, values, 7) != 0)
        return BRINGUP_BUS_ERROR;
    report->p      = values[0];
    report->s      = values[1];
    report->band   = values[2];
    report->code   = values[3];
    report->status = values[4];
    report->count  = (uint16_t)(values[5] | (values[6] << 8));
    return BRINGUP_OK;
}

// ------------------------------------------------------------------------------
// Calibration and lock
// ------------------------------------------------------------------------------

static bringup_result read_status(const bringup_host *host, uint8_t *status)
{
    return host->read(host->context, BRINGUP_REG_STATUS, status, 1) != 0
         ? BRINGUP_BUS_ERROR : BRINGUP_OK;
}

// Polls end after settings->polls reads whatever STATUS says, because a
// divider that never runs must not hang the host. The logic's own count
// time-out normally ends the calibration first, with error code 4.
bringup_result bringup_start(const bringup_host *host, const bringup_settings *settings,
                             bringup_report *report)
{
    uint8_t        control;
    uint8_t        status = 0;
    uint8_t        clear  = BRINGUP_STATUS_LOST;
    bringup_result result = BRINGUP_NO_LOCK;

    memset(report, 0, sizeof *report);

    control = BRINGUP_CTRL_START;
    if (settings->auto_recalibrate)
        control |= BRINGUP_CTRL_AUTO;
    if (host->write(host->context, BRINGUP_REG_CTRL, &control, 1) != 0)
        return report->result = BRINGUP_BUS_ERROR;

    // poll lock or error
    while (report->polls < settings->polls) {
        host->wait_us(host->context, settings->poll_us);
        report->polls++;
        if (read_status(host, &status) != BRINGUP_OK)
            return report->result = BRINGUP_BUS_ERROR;
        if (status & BRINGUP_STATUS_ERROR) {
            result = BRINGUP_CALIBRATION_ERROR;
            break;
        }
        if (status & BRINGUP_STATUS_LOCK) {
            result = BRINGUP_OK;
            break;
        }
    }

    // Loss of lock is sticky from any earlier run, so it is cleared before
    // the lock is read a second time.
    if (result == BRINGUP_OK) {
        if (host->write(host->context, BRINGUP_REG_STATUS, &clear, 1) != 0)
            return report->result = BRINGUP_BUS_ERROR;
        host->wait_us(host->context, settings->hold_us);
        if (read_status(host, &status) != BRINGUP_OK)
            return report->result = BRINGUP_BUS_ERROR;
        if (!(status & BRINGUP_STATUS_LOCK) || (status & BRINGUP_STATUS_LOST))
            result = BRINGUP_LOCK_LOST;
    }

    // read back
    if (bringup_read_back(host, report) != BRINGUP_OK)
        return report->result = BRINGUP_BUS_ERROR;
    report->error_code = (uint8_t)((report->status >> 4) & 0x07);
    if (result == BRINGUP_OK && (report->p != settings->p || report->s != settings->s))
        result = BRINGUP_READBACK;

    report->result = result;
    return result;
}

bringup_result bringup_run(const bringup_host *host, const bringup_settings *settings,
                           bringup_report *report)
{
    bringup_result result;

    memset(report, 0, sizeof *report);
    result = bringup_program(host, settings);
    if (result != BRINGUP_OK) {
        report->result = result;
        return result;
    }
    return bringup_start(host, settings, report);
}

// ------------------------------------------------------------------------------
// Report
// ------------------------------------------------------------------------------

const char *bringup_result_name(bringup_result result)
{
    switch (result) {
    case BRINGUP_OK:                return "locked";
    case BRINGUP_BAD_SETTING:       return "setting refused";
    case BRINGUP_BUS_ERROR:         return "bus error";
    case BRINGUP_NO_DEVICE:         return "no device";
    case BRINGUP_READBACK:          return "read-back mismatch";
    case BRINGUP_CALIBRATION_ERROR: return "calibration error";
    case BRINGUP_NO_LOCK:           return "no lock";
    case BRINGUP_LOCK_LOST:         return "lock lost";
    }
    return "unknown result";
}

const char *bringup_error_name(unsigned code)
{
    switch (code) {
    case 0:  return "none";
    case 1:  return "illegal P, S or N";
    case 2:  return "search outside every band";
    case 3:  return "gain out of range";
    case 4:  return "no divider clock";
    case 5:  return "retry failed";
    default: return "unknown error";
    }
}

int bringup_describe(const bringup_report *report, char *text, unsigned size)
{
    return snprintf(text, size,
                    "%s, P %u, S %u, band %u, code %u, STATUS 0x%02X, error %u (%s), "
                    "COUNT %u, polls %u",
                    bringup_result_name(report->result), report->p, report->s, report->band,
                    report->code, report->status, report->error_code,
                    bringup_error_name(report->error_code), report->count, report->polls);
}
