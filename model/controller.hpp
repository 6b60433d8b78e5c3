#pragma once

#include <memory>

#include "loop.hpp"

class Vrintile_ctrl;
class VerilatedContext;

namespace rintile {

struct Status {
    bool lock, ready, cal_err, searching, parked, refused, vhi, vlo;
};

class Controller : public Driver {
public:
    Controller();
    ~Controller() override;

    Controls ref_edge(double time, bool rising, const Sensed &sensed) override;
    Controls fb_edge(double time, bool rising, const Sensed &sensed) override;

    // Inputs from the tile, seen at the next clock edge
    void set_reset(bool asserted);
    void request(int level, bool standby);
    void set_level_bits(int bits);
    void set_standby(bool standby);
    void write_register(int address, int value) {
        pending_write_ = true;
        write_address_ = address;
        write_value_ = value;
    }

    // Outputs and registers
    Controls outputs() const;
    bool lock() const;
    bool ready() const;
    bool cal_err() const;
    int read_register(int address);
    Status status();
    int table_code(int level) { return read_register(8 + level) & 0x1f; }
    bool table_valid(int level) { return read_register(8 + level) & 0x80; }
    int active_level() { return read_register(2) & 7; }
    bool idle() { return read_register(2) & 8; }
    bool at_end(int level) { return read_register(4) & (1 << level); }

private:
    void set_sensed(const Sensed &sensed);
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vrintile_ctrl> top_;
    bool pending_write_ = false;
    int write_address_ = 0, write_value_ = 0;
};

}  // namespace rintile
