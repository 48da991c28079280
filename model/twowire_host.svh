// ==============================================================================
// twowire_host.svh            Two-wire controller tasks for the testbenches
// ==============================================================================

// Included inside a testbench module body, which must declare scl, sda,
// sda_drive_low, ADDRESS, QUARTER and UNIT. There is no include guard because
// each testbench includes the file once into its own module.

int  bus_nacks = 0;
real byte_end  = 0.0;

task automatic quarter();
    #(QUARTER / UNIT);
endtask

// ------------------------------------------------------------------------------
// Bus conditions
// ------------------------------------------------------------------------------

// Call it only with the bus idle or through bus_restart, because releasing
// sda and raising scl together would be read as a stop if sda were low.
task automatic bus_start();
    sda_drive_low = 1'b0;
    scl           = 1'b1;
    quarter();
    sda_drive_low = 1'b1;
    quarter();
    scl = 1'b0;
    quarter();
endtask

task automatic bus_restart();
    scl = 1'b1;
    quarter();
    bus_start();
endtask

task automatic bus_stop();
    sda_drive_low = 1'b1;
    quarter();
    scl = 1'b1;
    quarter();
    sda_drive_low = 1'b0;
    quarter();
endtask

// ------------------------------------------------------------------------------
// Bytes
// ------------------------------------------------------------------------------

// byte_end is left at the falling scl edge of the last data bit sent. The
// model bench times a started channel from it.
task automatic send_byte(input logic [7:0] value, output bit acked);
    for (int i = 7; i >= 0; i--) begin
        sda_drive_low = !value[i];
        quarter();
        scl = 1'b1;
        quarter();
        quarter();
        scl = 1'b0;
        byte_end = $realtime;
        quarter();
    end

    // acknowledge bit
    sda_drive_low = 1'b0;
    quarter();
    scl = 1'b1;
    quarter();
    acked = !sda;
    quarter();
    scl = 1'b0;
    quarter();
endtask

task automatic send_counted(input logic [7:0] value);
    bit acked;
    send_byte(value, acked);
    if (!acked) bus_nacks++;
endtask

task automatic receive_byte(input bit last, output logic [7:0] value);
    sda_drive_low = 1'b0;
    for (int i = 7; i >= 0; i--) begin
        quarter();
        scl = 1'b1;
        quarter();
        value[i] = sda;
        quarter();
        scl = 1'b0;
        if (i > 0) quarter();
    end

    // The acknowledge is driven on the falling scl edge itself, so the
    // target's data delay is exercised. The last byte gets none.
    sda_drive_low = !last;
    quarter();
    quarter();
    scl = 1'b1;
    quarter();
    quarter();
    scl = 1'b0;
    quarter();
    sda_drive_low = 1'b0;
endtask

// ------------------------------------------------------------------------------
// Register access
// ------------------------------------------------------------------------------

task automatic write_register(input logic [7:0] address, input logic [7:0] value);
    bus_start();
    send_counted({ADDRESS, 1'b0});
    send_counted(address);
    send_counted(value);
    bus_stop();
endtask

task automatic write_pair(input logic [7:0] address, input logic [7:0] first,
                          input logic [7:0] second);
    bus_start();
    send_counted({ADDRESS, 1'b0});
    send_counted(address);
    send_counted(first);
    send_counted(second);
    bus_stop();
endtask

task automatic read_registers(input logic [7:0] address, input int count,
                              output logic [7:0] values [4]);
    bus_start();
    send_counted({ADDRESS, 1'b0});
    send_counted(address);
    bus_restart();
    send_counted({ADDRESS, 1'b1});
    for (int i = 0; i < count; i++) receive_byte(i == count - 1, values[i]);
    bus_stop();
endtask

task automatic read_register(input logic [7:0] address, output logic [7:0] value);
    logic [7:0] values [4];
    read_registers(address, 1, values);
    value = values[0];
endtask
