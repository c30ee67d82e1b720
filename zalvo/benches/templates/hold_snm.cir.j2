{% include "_head.j2" %}

{{ half }}
* Hold state: WWL low, write bitlines at their idle precharge level (VDD).
VDD vdd 0 {vdd}
VIN in 0 0
XA in outa vdd 0 vdd 0 {{ half_name }}
XB in outb vdd 0 vdd 0 {{ half_name }}

.control
set noaskquit
{% if samples %}
{# every sample, the first included, is drawn after setseed: a seed repeats bit for bit #}
setseed {{ seed }}
let i = 0
while i < {{ samples }}
  mc_source
  dc VIN 0 {{ corner.vdd }} {{ step }}
  echo @ outa_{$&i} $&v(outa)
  echo @ outb_{$&i} $&v(outb)
  if i = 0
    echo @ vin $&v(in)
  end
  destroy all
  let i = i + 1
end
{% else %}
dc VIN 0 {{ corner.vdd }} {{ step }}
echo @ vin $&v(in)
echo @ outa_0 $&v(outa)
echo @ outb_0 $&v(outb)
{% endif %}
.endc
.end
