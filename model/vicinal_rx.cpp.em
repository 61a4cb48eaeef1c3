// generated from vicinal_rx.cpp.em by vicinal_rx.py (pyibis-ami mk_model); edit those and rerun it
#include "ami.h"

namespace vicinal {

class VicinalRx : public AmiRx {
  protected:
    void configure(const AmiParameters &in) override {
        name_ = "@(model_name)";
@{
getters = {'INT': 'get_int', 'FLOAT': 'get_float', 'STRING': 'get_string'}
for name, param in ami_params['model'].items():
    default = param['default']
    if param['type'] == 'STRING':
        default = 'std::string(' + default + ')'
    print(f"        {name}_ = in.{getters[param['type']]}(\"{name}\", {default});")
}@
    }
};

AmiRx *make_receiver() { return new VicinalRx; }

}  // namespace vicinal
