// generated from vicinal_rx.cpp.em by vicinal_rx.py (pyibis-ami mk_model); edit those and rerun it
#include "ami.h"

namespace vicinal {

class VicinalRx : public AmiRx {
  protected:
    void configure(const AmiParameters &in) override {
        name_ = "vicinal_rx";
        corner_ = in.get_string("corner", std::string("typ"));
        params_file_ = in.get_string("params_file", std::string(""));
        boost1_ = in.get_int("boost1", 4);
        boost2_ = in.get_int("boost2", 4);
        data_code_ = in.get_int("data_code", 0);
    }
};

AmiRx *make_receiver() { return new VicinalRx; }

}  // namespace vicinal
