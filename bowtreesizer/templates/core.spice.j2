* {{ name }} core, written by bowtreesizer emit
{% for cell in cells %}
.subckt {{ cell.name }} {{ cell.ports | join(" ") }}
{% for line in cell.lines -%}
{{ line }}
{% endfor -%}
.ends {{ cell.name }}
{% endfor %}
.subckt {{ name }} {{ ports | join(" ") }}
{% for line in lines -%}
{{ line }}
{% endfor -%}
.ends {{ name }}
