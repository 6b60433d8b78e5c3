#include "controller.hpp"

#include "Vrintile_ctrl.h"
#include "verilated.h"

namespace rintile {

Controller::Controller() : context_(std::make_unique<VerilatedContext>()) {
    top_ = std::make_unique<Vrintile_ctrl>(context_.get());
    top_->ref_clk = 0;
    top_->fb_clk = 0;
    top_->rst_n = 0;
    top_->late = 0;
    top_->vhi = 0;
    top_->vlo = 0;
    top_->level_req = 6;
    top_->standby_req = 0;
    top_->reg_addr = 0;
    top_->reg_wdata = 0;
    top_->reg_we = 0;
    top_->eval();
}

Controller::~Controller() { top_->final(); }

void Controller::set_sensed(const Sensed &sensed) {
    top_->late = sensed.late;
    top_->vhi = sensed.vhi;
    top_->vlo = sensed.vlo;
}

Controls Controller::ref_edge(double, bool rising, const Sensed &sensed) {
    set_sensed(sensed);
    if (rising) {
        top_->reg_we = pending_write_;
        top_->reg_addr = write_address_;
        top_->reg_wdata = write_value_;
    }
    top_->ref_clk = rising;
    top_->eval();
    if (rising && pending_write_) {
        pending_write_ = false;
        top_->reg_we = 0;
        top_->eval();
    }
    return outputs();
}

Controls Controller::fb_edge(double, bool rising, const Sensed &sensed) {
    set_sensed(sensed);
    top_->fb_clk = rising;
    top_->eval();
    return outputs();
}

void Controller::set_reset(bool asserted) {
    top_->rst_n = !asserted;
    top_->eval();
}

void Controller::request(int level, bool standby) {
    top_->level_req = level & 7;
    top_->standby_req = standby;
}

void Controller::set_level_bits(int bits) { top_->level_req = bits & 7; }

void Controller::set_standby(bool standby) { top_->standby_req = standby; }

Controls Controller::outputs() const {
    Controls controls;
    controls.band = top_->band;
    controls.ndiv = top_->ndiv;
    controls.ring_en = top_->ring_en;
    controls.div_sync = top_->div_sync;
    controls.cp_en = top_->cp_en;
    controls.preset = top_->preset;
    controls.clk_en = top_->clk_en;
    return controls;
}

bool Controller::lock() const { return top_->lock; }
bool Controller::ready() const { return top_->ready; }
bool Controller::cal_err() const { return top_->cal_err; }

// reg_rdata follows reg_addr without a clock.
int Controller::read_register(int address) {
    int kept = top_->reg_addr;
    top_->reg_addr = address;
    top_->eval();
    int value = top_->reg_rdata;
    top_->reg_addr = kept;
    top_->eval();
    return value;
}

Status Controller::status() {
    int bits = read_register(1);
    return {bool(bits & 1), bool(bits & 2), bool(bits & 4), bool(bits & 16), bool(bits & 8), bool(bits & 128),
            bool(bits & 32), bool(bits & 64)};
}

}  // namespace rintile
