* {{ title }}
{% for line in model_lines -%}
{{ line }}
{% endfor -%}
.temp {{ temp }}
{% for device in devices -%}
{% for length in device.lengths -%}
{{ device.prefix }}{{ loop.index0 }} d g 0 b {{ device.name }} w={{ device.width }}{{ unit }} l={{ length }}{{ unit }}
{% endfor -%}
{% endfor -%}
vd d 0 {{ sign * vds[0] }}
vg g 0 {{ sign * vgs[0] }}
vb b 0 0
.control
{% for vector in saves -%}
save {{ vector }}
{% endfor -%}
save v(g) v(d)
{% for vsb in vsbs -%}
alter vb dc = {{ -sign * vsb }}
dc vg {{ sign * vgs[0] }} {{ sign * vgs[-1] }} {{ sign * vgs_step }} vd {{ sign * vds[0] }} {{ sign * vds[-1] }} {{ sign * vds_step }}
write {{ raw_name(loop.index0) }}
{% endfor -%}
echo sweep done
.endc
.end
